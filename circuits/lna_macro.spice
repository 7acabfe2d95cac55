.subckt lna_macro rf_in src pk out iref g3 g2 g1 g0 a2 a1 a0 pd vdd vss

xcore vdd vss rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf lna_core
xbuffer vdd vss out_cg ibias_buf pd out lna_buffer

.ends lna_macro
