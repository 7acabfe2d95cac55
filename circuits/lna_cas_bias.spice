.subckt lna_cas_bias vdd vss ibias_cas pd_bar vcas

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
xr_stack stack_source stack_foot vss sky130_fd_pr__res_high_po w=0.69 l=10 $ 5.2 kohm, follows the source drop of the core
xms_stack stack_foot pd_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the stack in power-down, about 2 % of xr_stack

* GATE LINE
* No filter is placed here. The core already bypasses the cascode gate, and a
* second RC in series with it slows the start-up from a supply ramp.
xr_gate_line ibias_cas vcas vss sky130_fd_pr__res_high_po w=1.41 l=3 $ about 1 kohm, keeps the gate line apart from the current input

* POWER-DOWN
* vcas is parked at vdd rather than at vss. Mmain is off, so Mcas carries nothing, and
* at wake-up the stack pulls vcas down from vdd in about 0.1 us, where the cascode DAC's
* 16 uA took 0.8 to 1.3 us to charge the 5 pF bypass up from vss.
xmp_park_vcas vcas pd_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ vcas to vdd
.ends lna_cas_bias
