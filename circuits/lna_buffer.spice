.subckt lna_buffer vdd vss out_cg ibias_buf pd out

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
xrgate vbias gate vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, half the noise current of 21 kohm into the 215 ohm stage

* FOLLOWER
* Its drain current is held by the loop, so the load current flows in the sink and not
* through the follower's Vgs. 6 um fingers stay inside one model bin.
xfollower drain gate source source sky130_fd_pr__nfet_01v8 l=0.16 w=168 nf=28
+ ad=24.36 as=26.1 pd=176.12 ps=188.7 $ 3.7 mA, gm 38 mS; 0.15 um cost 0.35 dB of gain at ff, wider or longer adds noise through the 215 ohm gate drive
* isolated p-well to deep n-well, the drawn 18.3 x 9.1 um well inside its tap ring
dwell source vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=167.4 pj=54.9

* DRAIN CURRENT SOURCE
xsupply_pfet drain vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=190 nf=38
+ ad=27.55 as=29 pd=201.02 ps=211.6 $ 38:1 with the supply diode; 5 um fingers raise Vdsat to 0.32 V at ss_hot, which cuts its noise

* LEVEL SHIFT AND DRIVEN SINK
* The shift current comes from vdd through xrref, so the drain node falls 35 to 50 mV from
* its 1.24 V at tt when vdd drops to 1.62 V; a fixed current would raise it 50 to 65 mV
* there through the resistor corner. The current source then keeps 100 mV at ss_hot,
* and the follower keeps the 0.7 V that holds the IIP3 at tt. Only the ratio of xrshift
* to xrref sets the shift.
* 5.4 pF, 22 times the sink's 0.25 pF, passes the drain signal.
xcshift1 drain shifted sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcshift2 drain shifted sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcshift3 drain shifted sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrshift drain shifted vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 15.9 kohm, 0.39 V at 25 uA
xmirror_shift shifted shift_ref vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1:1 with its diode; at 25 uA its noise into the drain node stays under 0.2 % of the source's
xsink source shifted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=144 nf=24
+ ad=20.88 as=22.62 pd=150.96 ps=163.54 $ gm 35 mS into about 0.5 pF on the loop node sets the loop gain

* SHIFT REFERENCE
xms_shift shift_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the branch in power-down, 0.1 % of xrref
xrref shift_top shift_ref vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kohm, 25 uA at 1.8 V
xshift_ref shift_ref shift_ref vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two 2 um fingers, the unit of the reference mirror

* REFERENCE MIRROR
xreference ibias_buf ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 50 uA in four 2 um fingers, 0.18 V overdrive leaves the mirrors room under vbp_ref
xmirror_supply vbp_ref ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=16 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 2:1, 100 uA into the supply diode
xmirror_replica vrep_ref ibias_buf vss vss sky130_fd_pr__nfet_01v8 l=0.8 w=8 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 1:1, 50 uA into the replica diode

* SUPPLY GATE
* The resistor in the diode lowers its Vsd to that of the current source at tt (0.56 V).
* At 1.62 V the source sits 0.07 to 0.3 V lower and the copy runs 4 to 17 % under ratio.
* The RC keeps the diode's noise out of the 38:1 copy.
xdiode_supply vbp_drain vbp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit of the current source
xrmatch vbp_drain vbp_ref vss sky130_fd_pr__res_high_po w=0.35 l=4 $ 4.9 kohm, 0.48 V at 100 uA
xrfilter vbp_ref vbp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm, with 1.8 pF a corner near 4 MHz
xcfilter vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ one plate, to the source of the current source

* FOLLOWER GATE BIAS
* One follower finger in its own isolated well on top of a resistor, so the output sits
* near 0.54 V at tt and follows the follower's threshold.
xdiode_replica vrep_ref vrep_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=144 nf=24
+ ad=20.88 as=22.62 pd=150.96 ps=163.54 $ 0.35 um holds its copy at 37 to 43 uA, the width keeps Vdsat under 0.1 V
xsource_replica vbias vrep_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=144 nf=24
+ ad=20.88 as=22.62 pd=150.96 ps=163.54 $ same as its diode; it has only 0.2 V at ss_hot
xreplica vbias vbias rep_source rep_source sky130_fd_pr__nfet_01v8 l=0.16 w=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one follower finger
* isolated p-well to deep n-well, the drawn 5.3 x 9.1 um well
dwell_replica rep_source vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=48.6 pj=28.9
xrlevel rep_source level_foot vss sky130_fd_pr__res_high_po w=0.35 l=13.5 $ 14.4 kohm sets the output level
xms_level level_foot pd_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the level resistor in power-down, 0.5 % of it

* POWER-DOWN
* This cell has pd as its only control pin, so it makes its own complement.
xmn_pd_bar pd_bar pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_pd_bar pd_bar pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmp_park_supply vbp pd_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ supply pfet's gate to vdd
xmn_park_sink shifted pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink's gate to vss
xmp_park_bias vbias pd_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ follower's gate line to vdd

* OUTPUT COUPLING
* 5 x 1.8 pF, keeps the series loss into 250 fF near 0.25 dB; bottom plate on the follower side
xcout1 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout2 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout3 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout4 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcout5 out source sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lna_buffer
