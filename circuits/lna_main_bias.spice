.subckt lna_main_bias vdd vss iref g3 g2 g1 g0 pd pd_bar vgm vrep ibias_aux ibias_cas ibias_buf

* REFERENCE MIRROR
* Every mirror device is made of the same 2 um x 1 um finger, and ratios are set
* by finger count only. Narrow pfet fingers carry more current per width at
* the same gate voltage (1.45 times for 2 um fingers against one 8 um finger).
xmp_ref iref mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8 $ 50 uA sunk out of iref, 10 units of 8 fingers, L 1 for matching and output resistance
xc_ref mirror_gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ ties the mirror gates to vdd against supply noise and code edges

* POWER-DOWN
xmn_pd_bar pd_bar pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_pd_bar pd_bar pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xms_link_n iref pd_bar mirror_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-to-gate link, 4 um keeps the step response of the reference overdamped
xms_link_p iref pd mirror_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the link where iref sits high (fast, 1.98 V)
xmp_park_gate mirror_gate pd_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate line to vdd
xmn_park_vgm vgm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vgm to vss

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
* Units are steered to vgm or dumped, so the supply current is the same at
* every code. The base group passes a switch that is held on to see the same drop.
* A mirror finger is 0.625 uA, 20 uA of main current. The base of 120 fingers is
* the floor that holds NF at ss_hot with RL at its high corner, about 2.65 mA there,
* and code 15 adds 30 fingers, which keeps the drop across RL at ss_hot under 0.79 V.
xmp_main_base main_base mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=120 ad=34.8 as=35.38 pd=274.8 ps=279.38 $ 60 units of 2 fingers
xms_main_base vgm vss main_base vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 $ 1 um of switch per 0.2 mA
xmp_main0 main_bit0 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1 unit, 40 uA of main current
xms_main_on0 vgm g0_bar main_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xms_main_off0 vss g0_buf main_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_main1 main_bit1 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2 units
xms_main_on1 vgm g1_bar main_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xms_main_off1 vss g1_buf main_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_main2 main_bit2 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 4 units
xms_main_on2 vgm g2_bar main_bit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um of switch per 0.2 mA
xms_main_off2 vss g2_buf main_bit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xmp_main3 main_bit3 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 8 units
xms_main_on3 vgm g3_bar main_bit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 um of switch per 0.2 mA
xms_main_off3 vss g3_buf main_bit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same as its pair

* MAIN REPLICA
* The replica is cascoded so that its drain sits near node x of the core.
* As a plain diode its Vds is about 0.9 V against 0.3 V for the main device,
* which gave 15 to 35 % less main current than the finger ratio.
xmn_rep rep_drain vgm vrep vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ one finger of the main device, 1/32
xmn_rep_cas vgm rep_cas rep_drain vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ one finger of the cascode device, 1/32
xr_rep vrep vss vss sky130_fd_pr__res_high_po w=2.85 l=7.22 $ 966 ohm, 32 times the DC resistance of the input inductor

* REPLICA CASCODE BIAS
* Local copy of the lna_cas_bias stack and of its DAC, because this block has
* no vcas pin.
xmp_rep_base rep_base mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12 $ 26 units of one finger, 0.625 uA each
xms_rep_base rep_cas vss rep_base vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ wide, the DAC has little headroom under vcas
xmp_rep0 rep_bit0 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, one finger
xms_rep_on0 rep_cas g0_bar rep_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_rep_off0 vss g0_buf rep_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_rep1 rep_bit1 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, as bit 0
xms_rep_on1 rep_cas g1_bar rep_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_rep_off1 vss g1_buf rep_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_rep2 rep_bit2 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xms_rep_on2 rep_cas g2_bar rep_bit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the base switch
xms_rep_off2 vss g2_buf rep_bit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xmp_rep3 rep_bit3 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xms_rep_on3 rep_cas g3_bar rep_bit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ half the base switch
xms_rep_off3 vss g3_buf rep_bit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same as its pair
xmn_rep_stack_top rep_cas rep_cas rep_stack_mid vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 nf=1 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 $ same as the top of lna_cas_bias
xmn_rep_stack_foot rep_stack_mid rep_cas rep_stack_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.22 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the triode device of lna_cas_bias
xr_rep_stack rep_stack_source rep_stack_foot vss sky130_fd_pr__res_high_po w=0.69 l=10 $ same as the resistor of lna_cas_bias
xms_rep_stack rep_stack_foot pd_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the switch of lna_cas_bias

* CASCODE BIAS DAC
* Sourced into the lna_cas_bias stack, 19 uA at code 8. It rises 27 % from code 0
* to 15, as the main current does, so node x stays at 0.44 to 0.60 V at every code.
* The bits weigh 1, 1, 2 and 3 units.
xmp_cas_base cas_base mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=1 nf=26 ad=7.54 as=8.12 pd=59.54 ps=64.12 $ 26 units of one finger, 0.625 uA each
xms_cas_base ibias_cas vss cas_base vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ wide, the DAC has little headroom under vcas
xmp_cas0 cas_bit0 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, one finger
xms_cas_on0 ibias_cas g0_bar cas_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_cas_off0 vss g0_buf cas_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_cas1 cas_bit1 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, as bit 0
xms_cas_on1 ibias_cas g1_bar cas_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_cas_off1 vss g1_buf cas_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_cas2 cas_bit2 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units
xms_cas_on2 ibias_cas g2_bar cas_bit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the base switch
xms_cas_off2 vss g2_buf cas_bit2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as its pair
xmp_cas3 cas_bit3 mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units
xms_cas_on3 ibias_cas g3_bar cas_bit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ half the base switch
xms_cas_off3 vss g3_buf cas_bit3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same as its pair

* AUXILIARY REFERENCE
xmp_aux aux_diode mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 9 fingers, 5.6 uA
xmn_aux_diode aux_diode aux_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 1 for matching, low Vdsat
xmn_aux_out ibias_aux aux_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks 5.6 uA out of the lna_aux_bias diode, 1:1 with the local diode

* BUFFER REFERENCE
xmp_buf ibias_buf mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.8 $ 10 units, sources 50 uA into the buffer diode
.ends lna_main_bias
