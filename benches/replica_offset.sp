replica offset: raw offset of the replica chain with the step off, referred to the replica gates
.include ../build/xschem/bias_dac.spice
.include ../build/xschem/replica.spice

.param iref_ua = 20

vsupply vdd 0 {vdd}
iref vdd iref {iref_ua*1u}
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vstep step_on 0 0
vchop chop 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* probe current into vbias, zero unless the gain is measured
iprobe 0 vbias 0

xdac vdd iref code4 code3 code2 code1 code0 vbias vpref 0 bias_dac
xrep vdd vbias vpref vcas step_on chop trim4 trim3 trim2 trim1 trim0 sense_p sense_n 0 replica
xlob vdd vlocm vcas 0 lo_bias

.control
set num_threads=1
option klu
op
let level = v(vdd)
let diff = v(sense_p) - v(sense_n)
let common = (v(sense_p) + v(sense_n)) / 2
let bias = v(vbias)
setplot const
let vdd_level = op1.level
let raw_diff = op1.diff
let raw_common = op1.common
let raw_bias = op1.bias
let gain = 0
let shift = 0

* gain from a small vbias shift, which moves both gates alike
alter iprobe dc = 10u
op
let gain = -((v(sense_p) + v(sense_n))/2 - raw_common) / (v(vbias) - raw_bias)
let shift = 1000 * (v(vbias) - raw_bias)
alter iprobe dc = 0

* one trim LSB
alter vtrim0 dc = vdd_level
op
let lsb = 1000 * (raw_diff - (v(sense_p) - v(sense_n))) / gain
* Round to 10 uV, so that a matched chain prints 0 and not a residue that reads like a missing unit prefix
let offset = floor(100000 * raw_diff / gain + 0.5) / 100

echo "raw_offset_mv = $&offset"
echo "replica_gain = $&gain"
echo "trim_lsb_mv = $&lsb"
echo "vbias_shift_mv = $&shift"
.endc
.end
