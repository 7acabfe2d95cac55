noolin-cg-lna supply current in power-down
.include ../circuits/lna_cg.spice
.include ../circuits/lna_main_bias.spice
.include ../circuits/lna_aux_bias.spice
.include ../circuits/lna_cas_bias.spice
.include ../circuits/lna_buffer.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna_macro.spice
.include ../circuits/lna.spice

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 200n {vdd})

* REFERENCE
* 50 uA sunk by an nfet mirror, as the SoC bias generator does, and left on
vbench bench_supply 0 {vdd}
iset bench_supply iset_d 50u
xref_diode iset_d iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vref_sense iref_pin iref 0

* MID-SCALE CODES, POWERED DOWN
* pd and the codes are driven through 1 kohm and rise with the supply
vhigh code_high 0 pwl(0 0 200n {vdd})
rg3 code_high g3 1k
rg2 0 g2 1k
rg1 0 g1 1k
rg0 0 g0 1k
ra2 code_high a2 1k
ra1 0 a1 1k
ra0 0 a0 1k
rpd code_high pd 1k

* INPUT AND LOAD
rsource 0 rf_in 50
xdut rf_in out iref_pin g3 g2 g1 g0 a2 a1 a0 pd vdd 0 lna
rload out 0 1k
cload out 0 250f

.control
set num_threads=1
save vdd vsupply#branch vref_sense#branch iref_pin
tran 1n 2u 0 10n
let supply_current = -vsupply#branch + vref_sense#branch
meas tran pd_current avg supply_current from=1.9u to=2u
meas tran iref_level avg v(iref_pin) from=1.9u to=2u
let pd_current_ua = pd_current*1e6
let iref_pin_mv = iref_level*1e3
echo "pd_current_ua = $&pd_current_ua"
echo "iref_pin_mv = $&iref_pin_mv"
.endc

.end
