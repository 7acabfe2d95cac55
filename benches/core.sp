noolin-cg-lna drawn core alone, input match at mid-scale codes
.include ../circuits/lna_cg.spice
.include ../circuits/lna_main_bias.spice
.include ../circuits/lna_aux_bias.spice
.include ../circuits/lna_cas_bias.spice
.include ../circuits/lna_core.spice

.param lin_l=24n lpk_l=5n ind_q=8 ind_fq=1.6e9

vsupply vdd 0 {vdd}

* REFERENCE
* 50 uA sunk by an nfet mirror, as the SoC bias generator does
vbench bench_supply 0 {vdd}
iset bench_supply iset_d 50u
xref_diode iset_d iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MID-SCALE CODES, POWERED UP
* gain 1000 and auxiliary 100 through 1 kohm
rg3 vdd g3 1k
rg2 0 g2 1k
rg1 0 g1 1k
rg0 0 g0 1k
ra2 vdd a2 1k
ra1 0 a1 1k
ra0 0 a0 1k
rpd 0 pd 1k

* 50 OHM PORT
vport rf_emf 0 dc 0 ac 1
rport rf_emf rf_in 50

xdut vdd 0 rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf lna_core

* INDUCTORS
* ideal L with the series resistance that gives Q = 8 at 1.6 GHz
llin src lin_mid {lin_l}
rlin lin_mid 0 {2*3.14159265*ind_fq*lin_l/ind_q}
lpk vdd pk_mid {lpk_l}
rpk pk_mid pk {2*3.14159265*ind_fq*lpk_l/ind_q}

* BUFFER INPUT
* The 9 pF coupling capacitor in series with the follower gate (about 75 fF), its
* 21 kohm gate feed and the 110 fF that the drawn buffer's extraction holds on out_cg
cbuffer_plate out_cg 0 110f
cbuffer_couple out_cg buffer_gate 9p
cbuffer_gate buffer_gate 0 75f
rbuffer_feed vdd buffer_gate 21k
* the buffer's reference diode takes the 50 uA that the core sources into ibias_buf
xbuffer_reference ibias_buf ibias_buf 0 0 sky130_fd_pr__nfet_01v8 l=0.8 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.control
set num_threads=1
save rf_in
ac lin 1 1.5g 1.5g
let s11_db = db(2*v(rf_in)-1)
echo "s11_db = $&s11_db"
.endc

.end
