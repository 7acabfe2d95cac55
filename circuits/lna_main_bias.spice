.subckt lna_main_bias vdd vss iref g3 g2 g1 g0 vgm vrep ibias_aux ibias_cas ibias_buf
* iref: 50 uA sunk by the SoC generator
* ibias_aux: 5 uA sunk from the pfet diode of lna_aux_bias
* ibias_cas: code-following current sourced into the stack of lna_cas_bias
* ibias_buf: 50 uA sourced into the buffer nfet diode

* REFERENCE MIRROR
xmp_ref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8 $ 80 fingers, 10 units of 5 uA, L 1 for matching and output resistance
xc_ref iref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the mirror gates to vdd against supply and code-edge kicks

* CODE INVERTERS
xmn_g0_bar g0_bar g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_g0_bar g0_bar g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xmn_g0_buf g0_buf g0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_g0_buf g0_buf g0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_g1_bar g1_bar g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_g1_bar g1_bar g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_g1_buf g1_buf g1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_g1_buf g1_buf g1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_g2_bar g2_bar g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_g2_bar g2_bar g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_g2_buf g2_buf g2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_g2_buf g2_buf g2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_g3_bar g3_bar g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_g3_bar g3_bar g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_g3_buf g3_buf g3_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_g3_buf g3_buf g3_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* GAIN DAC
* Every unit is steered, never switched off, so the supply current does not
* depend on the code. The base group passes a switch held on to see the same drop.
xmp_main_base main_base iref vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=64 ad=18.56 as=19.14 pd=146.6 ps=151.1 $ 8 units of 8 fingers, half of mid-scale
xms_main_base vgm vss main_base vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 1 um of switch per unit
xmp_main0 main_bit0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 1 unit, 8 fingers
xms_main_on0 vgm g0_bar main_bit0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um of switch per unit
xms_main_off0 vss g0_buf main_bit0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xmp_main1 main_bit1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 2 units
xms_main_on1 vgm g1_bar main_bit1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 um of switch per unit
xms_main_off1 vss g1_buf main_bit1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same as its pair
xmp_main2 main_bit2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ 4 units
xms_main_on2 vgm g2_bar main_bit2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 1 um of switch per unit
xms_main_off2 vss g2_buf main_bit2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ same as its pair
xmp_main3 main_bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=64 ad=18.56 as=19.14 pd=146.6 ps=151.1 $ 8 units
xms_main_on3 vgm g3_bar main_bit3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 1 um of switch per unit
xms_main_off3 vss g3_buf main_bit3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ same as its pair

* MAIN REPLICA
* The replica is cascoded by a copy of the cascode device so that it runs at the
* drain voltage of the main device. A plain diode sits at about 0.9 V and gives
* 15 to 35 % less main current than 25 times its own.
xmn_rep rep_drain vgm vrep vss sky130_fd_pr__nfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the main device, 1/25
xmn_rep_cas vgm rep_cas rep_drain vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of the cascode device, 1/25
xr_rep vrep vss vss sky130_fd_pr__res_high_po w=1.41 l=0.84 $ 471 ohm, 25 times the DC resistance of the input inductor

* REPLICA CASCODE BIAS
* Local copy of the lna_cas_bias stack, since this block has no vcas pin.
xmp_rep_base rep_base iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 units of one finger, 0.625 uA each
xms_rep_base rep_cas vss rep_base vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ low drop at 10 uA
xmp_rep0 rep_bit0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, one finger
xms_rep_on0 rep_cas g0_bar rep_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_rep_off0 vss g0_buf rep_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_rep1 rep_bit1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xms_rep_on1 rep_cas g1_bar rep_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_rep_off1 vss g1_buf rep_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_rep2 rep_bit2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xms_rep_on2 rep_cas g2_bar rep_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low drop at 2.5 uA
xms_rep_off2 vss g2_buf rep_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as its pair
xmp_rep3 rep_bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units
xms_rep_on3 rep_cas g3_bar rep_bit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low drop at 5 uA
xms_rep_off3 vss g3_buf rep_bit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xmn_rep_stack_top rep_cas rep_cas rep_stack_mid vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ same as the top of lna_cas_bias
xmn_rep_stack_foot rep_stack_mid rep_cas rep_stack_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the triode device of lna_cas_bias
xr_rep_stack rep_stack_source vss vss sky130_fd_pr__res_high_po w=0.69 l=10 $ same as the resistor of lna_cas_bias

* CASCODE BIAS DAC
* Base of 16 units against 8 in the gain DAC: the stack needs a current that
* follows the code less steeply than the main current (see lna_cas_bias).
xmp_cas_base cas_base iref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 units of one finger, 0.625 uA each
xms_cas_base ibias_cas vss cas_base vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ low drop at 10 uA
xmp_cas0 cas_bit0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, one finger
xms_cas_on0 ibias_cas g0_bar cas_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_cas_off0 vss g0_buf cas_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_cas1 cas_bit1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xms_cas_on1 ibias_cas g1_bar cas_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_cas_off1 vss g1_buf cas_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_cas2 cas_bit2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units
xms_cas_on2 ibias_cas g2_bar cas_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low drop at 2.5 uA
xms_cas_off2 vss g2_buf cas_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as its pair
xmp_cas3 cas_bit3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units
xms_cas_on3 ibias_cas g3_bar cas_bit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low drop at 5 uA
xms_cas_off3 vss g3_buf cas_bit3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair

* AUXILIARY REFERENCE
xmp_aux aux_diode iref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 10 fingers, 6.25 uA
xmn_aux_diode aux_diode aux_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 1 for matching, low Vdsat
xmn_aux_out ibias_aux aux_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with the diode

* BUFFER REFERENCE
xmp_buf ibias_buf iref vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8 $ 10 units, 50 uA

* ESTIMATED WIRE LOADS
cwire_iref iref vss 30f
cwire_vgm vgm vss 40f
cwire_vrep vrep vss 40f
cwire_ibias_aux ibias_aux vss 30f
cwire_ibias_cas ibias_cas vss 30f
cwire_ibias_buf ibias_buf vss 30f
.ends lna_main_bias
