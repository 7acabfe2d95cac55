* Lumped inductors: ideal L with the series resistance that gives Q = 8 at 1.6 GHz.
* The same resistance sets the DC drop at src that the replica in lna_main_bias copies.
.param lin_l=24n lpk_l=5n ind_q=8 ind_fq=1.6e9

.subckt lna rf_in out iref g3 g2 g1 g0 a2 a1 a0 pd vdd vss

xcore vdd vss rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf lna_core
xbuffer vdd vss out_cg ibias_buf pd out lna_buffer
xwires out_cg ibias_buf pd vss lna_macro_wires

* INPUT INDUCTOR
llin src lin_mid {lin_l}
rlin lin_mid vss {2*3.14159265*ind_fq*lin_l/ind_q}

* PEAKING INDUCTOR
lpk vdd pk_mid {lpk_l}
rpk pk_mid pk {2*3.14159265*ind_fq*lpk_l/ind_q}

.ends lna
