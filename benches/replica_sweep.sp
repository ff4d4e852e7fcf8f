replica sweep: replica error over every code in both chop states
.include ../build/xschem/bias_dac.spice
.include ../build/xschem/replica.spice

.param iref_ua = 20

* must follow RSA/RSB and the count of MK units in the replica
.param rs_half_w = 2u rs_half_l = 6.16u k_ratio = 12
.csparam k_ratio = {k_ratio}

vsupply vdd 0 {vdd}
iref vdd iref {iref_ua*1u}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vstep step_on 0 {vdd}
vchop chop 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdac vdd iref code4 code3 code2 code1 code0 vbias vpref 0 bias_dac
xrep vdd vbias vpref vcas step_on chop trim4 trim3 trim2 trim1 trim0 sense_p sense_n 0 replica
xlob vdd vlocm vcas 0 lo_bias

* tail copy at vbias, drain at the replica drains; must follow M1 of cells/mixer_cell.sch
xtail tail_d vbias 0 0 sg13_lv_nmos w=192u l=0.13u ng=96
btail tail_d 0 v = (v(xrep.drain_a) + v(xrep.drain_b))/2

* copy of R_s
vrs rs_top 0 1
xrs1 rs_top rs_mid 0 rppd w={rs_half_w} l={rs_half_l} b=0
xrs2 rs_mid 0 0 rppd w={rs_half_w} l={rs_half_l} b=0

.control
set num_threads=1
option klu
op
let level = v(vdd)
setplot const
let vdd_level = op1.level
let err = vector(32)
let diff0 = vector(32)
let vb = vector(32)
let code = 0

* every code, chop 0 then chop 1
while code < 32
  alter vcode0 dc = vdd_level * (code - 2*floor(code/2))
  alter vcode1 dc = vdd_level * (floor(code/2) - 2*floor(code/4))
  alter vcode2 dc = vdd_level * (floor(code/4) - 2*floor(code/8))
  alter vcode3 dc = vdd_level * (floor(code/8) - 2*floor(code/16))
  alter vcode4 dc = vdd_level * floor(code/16)
  alter vchop dc = 0
  op
  let diff0[code] = v(sense_p) - v(sense_n)
  let vb[code] = v(vbias)
  alter vchop dc = vdd_level
  op
  let err[code] = 1000 * (diff0[code] - (v(sense_p) - v(sense_n))) / 2
  let error_now = err[code]
  let vbias_now = vb[code]
  set index = "$&code"
  echo "err_code_$index = $&error_now"
  echo "vbias_code_$index = $&vbias_now"
  let code = code + 1
end

* best code and monotonicity
let magnitude = abs(err)
let best = 0
let crossings = 0
let falling = 1
let i = 1
while i < 32
  if magnitude[i] < magnitude[best]
    let best = i
  end
  if err[i] >= err[i-1]
    let falling = 0
  end
  if err[i] * err[i-1] <= 0
    let crossings = crossings + 1
  end
  let i = i + 1
end
let monotonic = falling * (crossings = 1)
echo "best_code = $&best"
echo "monotonic = $&monotonic"

* tail gm at the best code against 8 k / R_s
alter vcode0 dc = vdd_level * (best - 2*floor(best/2))
alter vcode1 dc = vdd_level * (floor(best/2) - 2*floor(best/4))
alter vcode2 dc = vdd_level * (floor(best/4) - 2*floor(best/8))
alter vcode3 dc = vdd_level * (floor(best/8) - 2*floor(best/16))
alter vcode4 dc = vdd_level * floor(best/16)
alter vchop dc = 0
op
let gm_tail = 1000 * @n.xtail.nsg13_lv_nmos[gm]
let r_step = -1 / i(vrs)
let gm_target = 1000 * 8 * k_ratio / r_step
let id_tail = -1000 * i(btail)
let step_mv = 1000 * abs(v(xrep.gate_a) - v(xrep.gate_b))
echo "gm_tail_ms = $&gm_tail"
echo "gm_target_ms = $&gm_target"
echo "r_step_ohm = $&r_step"
echo "tail_current_ma = $&id_tail"
echo "step_mv = $&step_mv"
echo "drain_a_v = $&v(xrep.drain_a)"
echo "sense_p_v = $&v(sense_p)"
.endc
.end
