.subckt lna_macro rf_in src pk out iref g3 g2 g1 g0 a2 a1 a0 pd vdd vss
xcore vdd vss rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf lna_core
xbuffer vdd vss out_cg ibias_buf pd out lna_buffer
.ends lna_macro

* JOINING WIRES
* The nets that lna_macro.tcl draws between the two cells: the macro's flat extraction
* less the two cells' own extractions (layout/net_caps.py, every C card on the net, make
* layout at commit 54a962c). The simulated top level (lna) and the test board place these
* beside the two leaves, so that lna_macro stays the netlist that the macro's LVS
* matches, which can hold no ideal element.
.subckt lna_macro_wires out_cg ibias_buf pd vss
cwire_out_cg out_cg vss 4.1f $ 2.8 um jog, 551.8 fF in the macro against 34.1 + 513.6 fF in the cells
cwire_ibias_buf ibias_buf vss 1.5f $ 115.6 against 87.9 + 26.2 fF
cwire_pd pd vss 5.8f $ 156.0 against 119.0 + 31.2 fF
.ends lna_macro_wires
