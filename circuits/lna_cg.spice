.subckt lna_cg rf_in src pk out_cg vgm vga vcas vss

* INPUT COUPLING
* 20 pF with Lin at 24 nH holds S11 under -8.5 dB at 0.7 GHz up to x near 2
xcin1 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ 1.7 pF unit, twelve in parallel
xcin2 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin3 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin4 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin5 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin6 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin7 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin8 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin9 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin10 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin11 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcin12 rf_in src sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit

* INPUT PAIR
* One row of 3.5 um fingers at L 0.15: dummy, Mmain and Maux interleaved, dummy.
* The finger stays inside the 3 to 5 um model bin, because at the 3 um edge the
* model depends on rounding. At L 0.15 the trimmed NF at ss_hot read 0.3 dB lower
* than at L 0.2.
xmain x gate_main src vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=32 ad=16.24 as=17.255 pd=121.28 ps=128.86 $ k near 10.7 S/A and x near 1.42 at 2.65 mA, the gain floor at ss_hot, 32 times the replica
xaux x gate_aux src vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=16 ad=8.12 as=9.135 pd=60.64 ps=68.22 $ 8 times the auxiliary diode, moderate inversion (about 1.2 uA/um) at 65 uA, code 7 at ss_cold
xdummy1 src vss vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ row-end dummy, one finger
xdummy2 src vss vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ row-end dummy, one finger

* CASCODE
xcas out_cg gate_cas x vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=32 ad=16.24 as=17.255 pd=121.28 ps=128.86 $ one finger per main finger for the replica cascode, Vdsat 0.17 V at code 15 at ss_hot

* LOAD
* 183 ohm in all at tt. RL is sized at ff_cold, its low corner, where the trim stops
* at the top code and the gain still stays above 10.5 dB over the band. At ss_hot,
* with RL at its high corner, the drop at code 15 is 0.74 V.
xrl1 out_cg pk vss sky130_fd_pr__res_high_po w=2.85 l=1.95 $ 365 ohm leg at tt, 1.8 mA at most
xrl2 out_cg pk vss sky130_fd_pr__res_high_po w=2.85 l=1.95 $ same leg

* GATE FEEDS AND BYPASS
xrfeed_main vgm gate_main vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm, 50 ns with the bypass to filter the bias noise
xcbyp_main1 gate_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ three units, 5 pF, under 50 ohm at 0.7 GHz
xcbyp_main2 gate_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcbyp_main3 gate_main vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xrfeed_aux vga gate_aux vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm, as the main feed
xcbyp_aux1 gate_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ three units, 5 pF
xcbyp_aux2 gate_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcbyp_aux3 gate_aux vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xrfeed_cas vcas gate_cas vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm, as the main feed
xcbyp_cas1 gate_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ three units, 5 pF
xcbyp_cas2 gate_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit
xcbyp_cas3 gate_cas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28 $ same unit

.ends lna_cg
