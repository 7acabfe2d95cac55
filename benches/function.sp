noolin-cg-lna whole circuit from a supply ramp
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
* 50 uA sunk by an nfet mirror, as the SoC bias generator does
vbench bench_supply 0 {vdd}
iset bench_supply iset_d 50u
xref_diode iset_d iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vref_sense iref_pin iref 0

* MID-SCALE CODES, POWERED UP
* gain 1000 and auxiliary 100, driven through 1 kohm and rising with the supply
vhigh code_high 0 pwl(0 0 200n {vdd})
rg3 code_high g3 1k
rg2 0 g2 1k
rg1 0 g1 1k
rg0 0 g0 1k
ra2 code_high a2 1k
ra1 0 a1 1k
ra0 0 a0 1k
rpd 0 pd 1k

* RF SOURCE
* -25 dBm available from 50 ohm at 1.5 GHz, switched on after the bias has settled
vrf rf_emf 0 dc 0 sin(0 35.57m 1.5g 1.975u)
rsource rf_emf rf_in 50

xdut rf_in out iref_pin g3 g2 g1 g0 a2 a1 a0 pd vdd 0 lna

* MIXER LOAD
rload out 0 1k
cload out 0 250f

* STEP PACER
* An isolated RC driven at 6 GHz from the tone window on. Its truncation error keeps the
* time step near 20 ps there, while the ramp before it runs on long steps.
vpace pace 0 dc 0 sin(0 1 6g 1.97u)
rpace pace pace_rc 1k
cpace pace_rc 0 1p

* Gear with a tighter truncation tolerance: trapezoidal integration rings for a microsecond
* on the slow bias nodes, and the default tolerance lets the 1.5 GHz tone lose 0.5 dB.
.options method=gear trtol=3

.control
set num_threads=1
save out vdd rf_emf vsupply#branch vref_sense#branch
tran 2p 2u 1.97u 20n

* the tone is fitted by python3 -m noolin_lna.tone (gain_db)
wrdata tone.txt v(out) v(rf_emf)

* supply and reference current, both drawn at vdd
let supply_power = -v(vdd)*vsupply#branch
let reference_power = v(vdd)*vref_sense#branch
meas tran supply_energy integ supply_power from=1.98u to=2u
meas tran reference_energy integ reference_power from=1.98u to=2u
let power_mw = (supply_energy + reference_energy)/20n*1e3
echo "power_mw = $&power_mw"
.endc

.end
