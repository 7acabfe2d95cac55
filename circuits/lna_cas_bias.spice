.subckt lna_cas_bias vdd vss ibias_cas vcas

* CASCODE BIAS STACK
* ibias_cas is sourced by lna_main_bias into the top of the stack. The top
* device runs at about the current density of the cascode device, so node x of
* the core settles near the foot of the top device. The foot device is meant to
* be in triode: its gate rides on the stack top, so its drop follows the
* overdrive of the core with the same mobility and threshold. The resistor adds
* a share that follows the source drop. The bias current has a base of 16 units
* (4 in the gain DAC), so the drop grows with the code only as fast as the Vdsat
* of the main device.
xmn_stack_top ibias_cas ibias_cas stack_mid vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 nf=1 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 $ copy of the cascode device at its current density
xmn_stack_foot stack_mid ibias_cas stack_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.22 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode by design, W/L sets the Vds margin
xr_stack stack_source vss vss sky130_fd_pr__res_high_po w=0.69 l=10 $ 5.2 kohm, follows the source drop of the core

* GATE LINE
* No filter is placed here. The core already bypasses the cascode gate, and a
* second RC in series with it slows the start-up from a supply ramp.
xr_gate_line ibias_cas vcas vss sky130_fd_pr__res_high_po w=1.41 l=3 $ about 1 kohm, keeps the gate line apart from the current input
.ends lna_cas_bias
