noolin-cg-lna wake-up from power-down at the bounding gain codes
.include ../circuits/lna_cg.spice
.include ../circuits/lna_main_bias.spice
.include ../circuits/lna_aux_bias.spice
.include ../circuits/lna_cas_bias.spice
.include ../circuits/lna_buffer.spice
.include ../circuits/lna_core.spice
.include ../circuits/lna_macro.spice
.include ../circuits/lna.spice

* SCHEDULE
* The supply ramps with pd high, pd falls at 0.5 us, and the tone is read for 10 ns
* 0.25, 0.5 and 1.0 us after it and at the settled reference 2.5 us after it.
* The code 0 run then powers down from its active state at 3.1 us, wakes at 4.1 us and
* is read again 0.5, 1.0 and 2.5 us after that.
.param gb0=0 gb1=0 gb2=0 gb3=0

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 200n {vdd})

* REFERENCE
* 50 uA sunk by an nfet mirror, as the SoC bias generator does; left on in power-down
vbench bench_supply 0 {vdd}
iset bench_supply iset_d 50u
xref_diode iset_d iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_out iref iset_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vref_sense iref_pin iref 0

* CODES AND POWER-DOWN
* Gain code from gb0..gb3 and auxiliary code 7, driven through 1 kohm and rising with the
* supply. pd rises with the supply and falls with 100 ps edges.
vhigh code_high 0 pwl(0 0 200n {vdd})
vgb0 gd0 0 pwl(0 0 200n {vdd*gb0})
vgb1 gd1 0 pwl(0 0 200n {vdd*gb1})
vgb2 gd2 0 pwl(0 0 200n {vdd*gb2})
vgb3 gd3 0 pwl(0 0 200n {vdd*gb3})
rg0 gd0 g0 1k
rg1 gd1 g1 1k
rg2 gd2 g2 1k
rg3 gd3 g3 1k
ra0 code_high a0 1k
ra1 code_high a1 1k
ra2 code_high a2 1k
vpd pd_drive 0 pwl(0 0 200n {vdd} 500n {vdd} 500.1n 0 3.1u 0 3.1001u {vdd} 4.1u {vdd} 4.1001u 0)
rpd pd_drive pd 1k

* GATED TONE
* -40 dBm at 1.5 GHz from 50 ohm, on from 5 ns before each window, so that the bias
* transient between windows runs on long steps.
vwindow window 0 pwl(0 0
+ 744n 0 745n 1 760n 1 761n 0
+ 994n 0 995n 1 1010n 1 1011n 0
+ 1494n 0 1495n 1 1510n 1 1511n 0
+ 2994n 0 2995n 1 3010n 1 3011n 0
+ 4594n 0 4595n 1 4610n 1 4611n 0
+ 5094n 0 5095n 1 5110n 1 5111n 0
+ 6594n 0 6595n 1 6610n 1 6611n 0)
brf rf_emf 0 v = 6.325m*v(window)*sin(2*3.14159265358979*1.5e9*time)
rsource rf_emf rf_in 50

xdut rf_in out iref_pin g3 g2 g1 g0 a2 a1 a0 pd vdd 0 lna

* MIXER LOAD
rload out 0 1k
cload out 0 250f

* STEP PACER
* An isolated RC driven at 2 GHz inside the windows keeps the step near 28 ps there.
bpace pace 0 v = v(window)*sin(2*3.14159265358979*2e9*time)
rpace pace pace_rc 1k
cpace pace_rc 0 1p

* KLU takes a quarter off this deck's CPU; the deck runs no .noise, which KLU breaks.
.options method=gear trtol=3 klu

.control
set num_threads=1
save out pd window vsupply#branch vref_sense#branch xdut.out_cg iref_pin xdut.xcore.vgm xdut.xcore.vcas xdut.xcore.vga xdut.xbuffer.gate

* gain code 15, one wake-up from the supply ramp
alterparam gb0=1
alterparam gb1=1
alterparam gb2=1
alterparam gb3=1
reset
tran 2p 3.012u 0 20n
let supply_ua = (vref_sense#branch - vsupply#branch)*1e6
wrdata wake_15.txt v(out) v(pd) v(window) supply_ua v(xdut.out_cg) v(iref_pin) v(xdut.xcore.vgm) v(xdut.xcore.vcas) v(xdut.xcore.vga) v(xdut.xbuffer.gate)
destroy all

* gain code 0, the same and a second power-down from the active state
alterparam gb0=0
alterparam gb1=0
alterparam gb2=0
alterparam gb3=0
reset
tran 2p 6.612u 0 20n
let supply_ua = (vref_sense#branch - vsupply#branch)*1e6
wrdata wake_0.txt v(out) v(pd) v(window) supply_ua v(xdut.out_cg) v(iref_pin) v(xdut.xcore.vgm) v(xdut.xcore.vcas) v(xdut.xcore.vga) v(xdut.xbuffer.gate)
.endc

.end
