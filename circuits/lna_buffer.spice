.subckt lna_buffer vdd vss out_cg ibias_buf out

* WELL JUNCTION CARD
* The kit's pw2dn subcircuit divides its series resistance by the area in um2, which
* leaves picohms and a two-tone floor near -95 dBV. Its own rs = 0 card is used instead,
* with the card's two multipliers tied to the combined library's corner function.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult={sw_func_pw_dnw_cj}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult={sw_func_pw_dnw_cj}
.include "$PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice"

* INPUT COUPLING AND GATE BIAS
* 9 pF, 120 times the 75 fF at the gate; 3.6 pF lost 0.1 dB of gain and 0.17 dB of IIP3.
* Bottom plate (c1) on the driven out_cg side.
xcc1 gate out_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 gate out_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3 gate out_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4 gate out_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5 gate out_cg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrgate vbias gate vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, 1 % load on the 215 ohm stage

* FOLLOWER
* Its drain current is held by the loop, so the load current flows in the sink and not
* through the follower's Vgs. 6 um fingers stay inside one model bin.
xfollower drain gate source source sky130_fd_pr__nfet_01v8 l=0.16 w=168 nf=28
+ ad=24.36 as=26.1 pd=176.12 ps=188.7 $ 3.5 mA, gm 37 mS; 0.16 um cuts gds by a quarter for gain at fast and hot, more width loads the loop node
* isolated p-well to deep n-well, 13 x 9 um well with its tap ring
dwell source vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=116.6 pj=43.9

* DRAIN CURRENT SOURCE
xsupply_pfet drain vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=228 nf=38
+ ad=33.06 as=34.8 pd=239.02 ps=251.6 $ 38:1 with the supply diode for 3.6 mA; 0.26 V of Vdsat trades its noise against headroom

* LEVEL SHIFT AND DRIVEN SINK
* The sink's gate sits 0.4 V under the follower's drain, which gives the follower and the
* sink each more than 0.5 V of Vds at tt. 5.4 pF, 22 times the sink's 0.25 pF, passes the
* drain signal.
xcshift1 drain shifted sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcshift2 drain shifted sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcshift3 drain shifted sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrshift drain shifted vss sky130_fd_pr__res_high_po w=0.35 l=7 $ 7.9 kohm, 0.4 V at 50 uA
xmirror_shift shifted ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 1:1 with the reference, 50 uA through the shift resistor
xsink source shifted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=144 nf=24
+ ad=20.88 as=22.62 pd=150.96 ps=163.54 $ gm 34 mS into about 0.5 pF on the loop node sets the loop gain

* REFERENCE MIRROR
xreference ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 50 uA in four 2 um fingers, 0.18 V overdrive leaves the mirrors room under vbp_ref
xmirror_supply vbp_ref ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=16 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 2:1, 100 uA into the supply diode
xmirror_replica vrep_ref ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 1:1, 50 uA into the replica diode

* SUPPLY GATE
* The resistor in the diode lowers its Vsd to that of the current source at tt, which
* sits only 0.3 to 0.6 V under vdd. The RC keeps the diode's noise out of the 38:1 copy.
xdiode_supply vbp_drain vbp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit of the current source
xrmatch vbp_drain vbp_ref vss sky130_fd_pr__res_high_po w=0.35 l=3 $ 3.9 kohm, 0.4 V at 100 uA
xrfilter vbp_ref vbp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, with 1.8 pF a corner near 4 MHz
xcfilter vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one plate, to the source of the current source

* FOLLOWER GATE BIAS
* One follower finger in its own isolated well on top of a resistor, so the output sits
* near 0.54 V at tt and follows the follower's threshold.
xdiode_replica vrep_ref vrep_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.17 w=24 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 $ low overdrive, its copy has only 0.25 V at ss_cold
xsource_replica vbias vrep_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.17 w=24 nf=4
+ ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same as its diode
xreplica vbias vbias rep_source rep_source sky130_fd_pr__nfet_01v8 l=0.16 w=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one follower finger
* isolated p-well to deep n-well, 3 x 9 um
dwell_replica rep_source vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=27 pj=24
xrlevel rep_source vss vss sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm sets the output level

* OUTPUT COUPLING
* 5 x 1.8 pF, keeps the series loss into 250 fF near 0.25 dB; bottom plate on the follower side
xcout1 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout2 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout3 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout4 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout5 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* PARASITIC ESTIMATES
* The kit MIM model has no bottom-plate capacitance. Metal3 to substrate is taken
* as 0.0126 fF/um2, so 900 um2 per plate adds about 11 fF on the bottom-plate net.
cbottom_input out_cg vss 57f
cbottom_output source vss 57f
cbottom_shift shifted vss 34f
* estimated wire loads
cwire_gate gate vss 20f
cwire_source source vss 30f
cwire_drain drain vss 20f
cwire_shifted shifted vss 10f
cwire_out out vss 20f

.ends lna_buffer
