.subckt lna_core vdd vss rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf

xcg rf_in src pk out_cg vgm vga vcas vss lna_cg
xmain_bias vdd vss iref g3 g2 g1 g0 pd pd_bar vgm vrep ibias_aux ibias_cas ibias_buf lna_main_bias
xaux_bias vdd vss ibias_aux vrep a2 a1 a0 pd vga lna_aux_bias
xcas_bias vdd vss ibias_cas pd_bar vcas lna_cas_bias

.ends lna_core
