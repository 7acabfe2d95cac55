nfet_01v8 driven from its source at ss, -40 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp -40
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

* SOURCE AND DRAIN
vsource source 0 0
vdrain drain 0 0.5

* GATE SERVOS
* Each servo copy sits at vs = 0 and vd = 0.5 V and finds the gate level that carries
* 65 uA. The level is then copied onto the probe's own gate source, so the gate stays
* fixed while the source is swept.
iset_narrow 0 servo_narrow 65u
eloop_narrow servo_gate_narrow 0 servo_narrow drain 1e5
xservo_narrow servo_narrow servo_gate_narrow 0 0 sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=16 ad=8.12 as=9.135 pd=60.64 ps=68.22

iset_wide 0 servo_wide 65u
eloop_wide servo_gate_wide 0 servo_wide drain 1e5
xservo_wide servo_wide servo_gate_wide 0 0 sky130_fd_pr__nfet_01v8 w=448 l=0.15 nf=128 ad=64.96 as=65.975 pd=485.12 ps=492.7

iset_long 0 servo_long 65u
eloop_long servo_gate_long 0 servo_long drain 1e5
xservo_long servo_long servo_gate_long 0 0 sky130_fd_pr__nfet_01v8 w=448 l=0.3 nf=128 ad=64.96 as=65.975 pd=485.12 ps=492.7

* PROBED DEVICES
* drawn Maux, 16 fingers of 3.5 um
vgate_narrow gate_narrow 0 0.5
vsense_narrow drain drain_narrow 0
xnarrow drain_narrow gate_narrow source 0 sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=16 ad=8.12 as=9.135 pd=60.64 ps=68.22

* eight times wider, 128 fingers of 3.5 um
vgate_wide gate_wide 0 0.5
vsense_wide drain drain_wide 0
xwide drain_wide gate_wide source 0 sky130_fd_pr__nfet_01v8 w=448 l=0.15 nf=128 ad=64.96 as=65.975 pd=485.12 ps=492.7

* eight times wider at twice the length
vgate_long gate_long 0 0.5
vsense_long drain drain_long 0
xlong drain_long gate_long source 0 sky130_fd_pr__nfet_01v8 w=448 l=0.3 nf=128 ad=64.96 as=65.975 pd=485.12 ps=492.7

.control
set num_threads=1

* GATE LEVELS
op
foreach case narrow wide long
  let level = v(servo_gate_$case)
  echo "vg_$case = $&level"
  alter vgate_$case dc = $&level
end

* SOURCE SWEEP
* i(vsense_...) is the current into each drain, positive, and it falls as vs rises.
dc vsource -0.036 0.036 0.5m
wrdata probe_source_driven.txt i(vsense_narrow) i(vsense_wide) i(vsense_long)
.endc

.end
