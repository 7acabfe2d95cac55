.subckt lna_macro rf_in src pk out iref g3 g2 g1 g0 a2 a1 a0 pd vdd vss
xcore vdd vss rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf lna_core
xbuffer vdd vss out_cg ibias_buf pd out lna_buffer
.ends lna_macro

* JOINING WIRES
* The nets that lna_macro.tcl draws between the two cells, as the macro's extraction
* reads them less the two cells' own extractions. The simulated top level (lna) and the
* test board place these beside the two leaves, so that lna_macro stays the netlist that
* the macro's LVS matches, which can hold no ideal element.
.subckt lna_macro_wires out_cg ibias_buf pd vss
cwire_out_cg out_cg vss 1f
cwire_ibias_buf ibias_buf vss 1f
cwire_pd pd vss 1f
.ends lna_macro_wires
