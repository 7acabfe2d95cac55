.subckt dwell_test vdd vss gate drain source
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult={sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice"
xm drain gate source source sky130_fd_pr__nfet_01v8 l=0.16 w=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
dwell source vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=80.2 pj=36
.ends dwell_test
