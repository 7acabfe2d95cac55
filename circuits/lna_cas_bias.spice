.subckt lna_cas_bias vdd vss ibias_cas vcas

* CASCODE BIAS STACK
* ibias_cas is sourced by lna_main_bias into the top of the stack. The top device
* copies the cascode device at about its current density, so node x of the core
* settles near the foot of the top device. The foot device is a deliberate
* triode resistor whose gate rides on the stack top: its drop follows the
* overdrive with the same mobility and threshold as the core, and the resistor
* below adds the share that follows the source drop of the core. The bias
* current has a base of 16 units (against 8 in the gain DAC), so the drop grows
* with the code only as fast as the Vdsat of the main device. Together these
* hold Vds - Vdsat of the main device between 0.15 and 0.18 V at every code.
xmn_stack_top ibias_cas ibias_cas stack_mid vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ cascode device scaled to about its current density
xmn_stack_foot stack_mid ibias_cas stack_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode by design, W/L sets the Vds margin
xr_stack stack_source vss vss sky130_fd_pr__res_high_po w=0.69 l=10 $ about 5.3 kohm, part code-following offset
cwire_ibias_cas ibias_cas vss 30f

* OUTPUT FILTER
xr_filter ibias_cas vcas vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, no DC current flows
xc_filter vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF to vss

* ESTIMATED WIRE LOADS
cwire_vcas vcas vss 40f
.ends lna_cas_bias
