.subckt lna_cg rf_in src pk out_cg vgm vga vcas vss

* INPUT COUPLING
* 10 pF keeps S11 under -8 dB at 0.7 GHz with Lin near 15 nH
xcin1 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcin2 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcin3 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcin4 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcin5 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcin6 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* INPUT PAIR
* One row of 3 um fingers: dummy, Mmain and Maux interleaved, dummy.
* 3 mA at gm/Id near 7.5, where g2 is small enough for the cancellation to pay
xmain x gate_main src vss sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
* weak inversion at 20 to 90 uA, 10x the auxiliary diode
xaux x gate_aux src vss sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38
* row-end dummies, off, drain on the shared src diffusion
xdummy1 src vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdummy2 src vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CASCODE
* wide for a low Vdsat, because the two-tone trough at out_cg sets its headroom
xcas out_cg gate_cas x vss sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=36 ad=15.66 as=16.53 pd=121.7 ps=128.3

* LOAD
* two 430 ohm legs in parallel, 215 ohm, 1.5 mA each
xrl1 out_cg pk vss sky130_fd_pr__res_high_po w=2.85 l=2.52
xrl2 out_cg pk vss sky130_fd_pr__res_high_po w=2.85 l=2.52

* GATE FEEDS AND BYPASS
* about 10 kohm feeds, 5 pF keeps each gate under 50 ohm at 0.7 GHz
xrfeed_main vgm gate_main vss sky130_fd_pr__res_high_po w=0.69 l=20
xcbyp_main1 gate_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcbyp_main2 gate_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcbyp_main3 gate_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xrfeed_aux vga gate_aux vss sky130_fd_pr__res_high_po w=0.69 l=20
xcbyp_aux1 gate_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcbyp_aux2 gate_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcbyp_aux3 gate_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xrfeed_cas vcas gate_cas vss sky130_fd_pr__res_high_po w=0.69 l=20
xcbyp_cas1 gate_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcbyp_cas2 gate_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
xcbyp_cas3 gate_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
.ends lna_cg
