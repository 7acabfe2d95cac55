.subckt lna_buffer vdd vss out_cg ibias_buf out

* WELL JUNCTION CARD
* The kit's pw2dn subcircuit divides its series resistance by the area in um2, which
* leaves picohms and a two-tone floor near -95 dBV. Its own rs = 0 card is used instead,
* with the card's two multipliers tied to the combined library's corner function.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult={sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice"

* INPUT COUPLING AND GATE BIAS
* 2 x 1.8 pF, about 34x the follower Cgg of 106 fF; bottom plate (c1) on the driven out_cg side
xcc1 gate out_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 gate out_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 21 kohm, high-pass corner near 2 MHz and only 1.0 % load on the 215 ohm stage
xrgate vdd gate vss sky130_fd_pr__res_high_po w=0.35 l=20

* FOLLOWER
* 4 mA, gm ~40 mS. L = 0.17 and 6 um fingers sit inside one model bin each, because
* at the 0.18 um and 5 um bin edges the result depends on rounding (gds changes by 30 %).
xfollower vdd gate source source sky130_fd_pr__nfet_01v8 l=0.17 w=162 nf=27
+ ad=24.36 as=24.36 pd=176.5 ps=176.5
* isolated p-well to deep n-well, 12.5 x 9 um well with its tap ring
dwell source vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=112.4 pj=43

* SINK MIRROR
* 50 uA reference, one 2 um finger; L = 0.8 for output resistance and matching
xreference ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 80:1 for 4 mA with the reference finger; the follower's IM3 falls with its bias current
xsink source ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=160 nf=80
+ ad=23.2 as=23.78 pd=183.2 ps=187.8

* OUTPUT COUPLING
* 4 x 1.8 pF, keeps the series loss into 250 fF near 0.3 dB; bottom plate on the follower side
xcout1 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout2 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout3 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout4 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PARASITIC ESTIMATES
* The kit MIM model has no bottom-plate capacitance. Metal3 to substrate is taken
* as 0.0126 fF/um2, so 900 um2 per plate adds about 11 fF on the bottom-plate net.
cbottom_input out_cg vss 23f
cbottom_output source vss 45f
* estimated wire loads
cwire_gate gate vss 20f
cwire_source source vss 30f
cwire_out out vss 20f

.ends lna_buffer
