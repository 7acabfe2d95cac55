lna_buffer ac gain into the mixer load
.include ../circuits/lna_buffer.spice
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ireference 0 ibias_buf 50u
rreference ibias_buf 0 1meg
* powered up through the same 1 kohm as the code pins
rpd 0 pd 1k

* COMMON-GATE STAGE MODEL
vstage stage 0 dc {vdd-0.8} ac 1
rstage stage out_cg 215

xdut vdd 0 out_cg ibias_buf pd out lna_buffer

* MIXER LOAD
rload out 0 1k
cload out 0 250f

.control
set num_threads=1
op
* vdd carries the whole buffer but its 50 uA reference, which comes from ireference
let buf_current_ma = -vsupply#branch*1000
echo "buf_current_ma = $&buf_current_ma"

* 0.1 GHz steps, so 0.7, 1.5 and 2.5 GHz are points 0, 8 and 18
ac lin 19 0.7e9 2.5e9
let gain_db = real(db(v(out)/v(out_cg)))
let gain_0p7 = gain_db[0]
let gain_1p5 = gain_db[8]
let gain_2p5 = gain_db[18]
echo "buf_gain_0p7_db = $&gain_0p7"
echo "buf_gain_1p5_db = $&gain_1p5"
echo "buf_gain_2p5_db = $&gain_2p5"
.endc

.end
