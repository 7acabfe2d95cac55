.subckt lna_aux_bias vdd vss ibias_aux vrep a2 a1 a0 pd vga

* REFERENCE MIRROR
xmp_ref ibias_aux ibias_aux vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=4 nf=22 ad=3.19 as=3.48 pd=28.38 ps=30.96 $ 5.6 uA sunk by lna_main_bias, 22 units of 0.26 uA, L 4 for matching at low current

* CODE INVERTERS
xmn_a0_bar a0_bar a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_a0_bar a0_bar a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for a mid-rail trip
xmn_a0_buf a0_buf a0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_a0_buf a0_buf a0_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_a1_bar a1_bar a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_a1_bar a1_bar a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_a1_buf a1_buf a1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_a1_buf a1_buf a1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_a2_bar a2_bar a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_a2_bar a2_bar a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xmn_a2_buf a2_buf a2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmp_a2_buf a2_buf a2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* AUXILIARY DAC
* The diode runs at about 0.65 V Vds against 0.45 V for the auxiliary device,
* and with DIBL the auxiliary device carries about 6.7 times the diode current
* instead of 8. From the 5.6 uA reference, a base of 0.51 uA plus 1.5 uA per LSB
* puts the auxiliary device at 10 to 17 uA at code 1 and 55 to 91 uA at code 7
* over the five corners, under the 0.1 mA budget. The replica's resistor runs high
* at ss_hot, which lifts vrep over src and gives that corner the most current.
xmp_base dac_base ibias_aux vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 units, 0.51 uA
xms_base vga vss dac_base vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held on, same drop as the steered bits
xmp_bit0 dac_bit0 ibias_aux vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ 6 units, 1.5 uA
xms_on0 vga a0_bar dac_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_off0 vss a0_buf dac_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_bit1 dac_bit1 ibias_aux vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06 $ 12 units, 3.1 uA
xms_on1 vga a1_bar dac_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_off1 vss a1_buf dac_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair
xmp_bit2 dac_bit2 ibias_aux vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54 $ 24 units, 6.1 uA
xms_on2 vga a2_bar dac_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low current
xms_off2 vss a2_buf dac_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as its pair

* AUXILIARY DIODE
xmn_diode vga vga vrep vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 2 fingers of the auxiliary device, 1/8

* OFF AT CODE ZERO
xmp_nor2 nor_mid2 a2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, speed does not matter
xmp_nor1 nor_mid1 a1_buf nor_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack
xmp_nor0 code_zero a0_buf nor_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack
xmn_nor2 code_zero a2_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_nor1 code_zero a1_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_nor0 code_zero a0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xmn_ground vga code_zero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only sinks the base current

* POWER-DOWN
xmn_park_vga vga pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vga to vss
.ends lna_aux_bias
