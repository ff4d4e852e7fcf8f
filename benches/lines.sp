lines: tap capacitance of the three lines in operation, at the replica's calibrated code
.include cells/spiral.spice
.include build/xschem/lawmix_core.spice

* supply, reference and calibration controls, set from the control section
vsup vdd 0 {vdd}
iiref vdd iref 20u
* the code pins decode one voltage, so that one dc sweep steps the code
vsel sel 0 0
bc4 code4 0 v = {vdd} * (floor(v(sel) / 16 + 0.01) - 2 * floor(v(sel) / 32 + 0.01))
bc3 code3 0 v = {vdd} * (floor(v(sel) / 8 + 0.01) - 2 * floor(v(sel) / 16 + 0.01))
bc2 code2 0 v = {vdd} * (floor(v(sel) / 4 + 0.01) - 2 * floor(v(sel) / 8 + 0.01))
bc1 code1 0 v = {vdd} * (floor(v(sel) / 2 + 0.01) - 2 * floor(v(sel) / 4 + 0.01))
bc0 code0 0 v = {vdd} * (floor(v(sel) + 0.01) - 2 * floor(v(sel) / 2 + 0.01))
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vchop chop 0 0
vstep step_on 0 0
* clock held high, so the comparator sits in reset and has one operating point
vclk clk 0 {vdd}

* RF -20 dBm at 5.05 GHz from 50 ohm, LO 7 dBm at 4.5 GHz from 100 ohm differential. The RF is
* kept off 5.0 GHz so that the cells' own IF product (0.55 GHz) stays out of the IF line's bin.
vsrf srf 0 sin(0 0.0632456 5.05e9 0)
rsrf srf rf_in 50
vslop slop 0 sin(0 1 4.5e9 0)
rslop slop lo_p 50
vslon slon 0 sin(0 -1 4.5e9 0)
rslon slon lo_n 50

* A 0.5 GHz test current at the IF line's start flows through the reverse termination, which
* stands for the source impedance there. 0.5 mA peak a side gives 25 mV, near the cells' own IF level.
iifp 0 if_ap sin(0 0.5m 0.5e9 0)
iifn 0 if_an sin(0 -0.5m 0.5e9 0)

* next stage
cnextp if_p 0 150f
cnextn if_n 0 150f

* The circuit of top/lawmix_analog.spice, with a 0 V probe between each tap of the core and its
* line node, so that the tap current is read directly and not as a small difference of two
* spiral currents.
xcore vdd iref rf_in lo_p lo_n vlocm vcas code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ chop step_on rf_a core_rf_1 core_rf_2 rf_b lo_ap lo_an core_lo_1p core_lo_1n core_lo_2p core_lo_2n lo_bp lo_bn
+ if_ap if_an core_if_1p core_if_1n core_if_2p core_if_2n if_p if_n sense_p sense_n 0 lawmix_core
vprf_1 rf_1 core_rf_1 0
vprf_2 rf_2 core_rf_2 0
vplo_1p lo_1p core_lo_1p 0
vplo_1n lo_1n core_lo_1n 0
vplo_2p lo_2p core_lo_2p 0
vplo_2n lo_2n core_lo_2n 0
vpif_1p if_1p core_if_1p 0
vpif_1n if_1n core_if_1n 0
vpif_2p if_2p core_if_2p 0
vpif_2n if_2n core_if_2n 0

* each line side: half, full and half section
.subckt ladder near tap1 tap2 far
xhalf_near near tap1 spiral l=0.53n
xfull tap1 tap2 spiral l=1.06n
xhalf_far tap2 far spiral l=0.53n
.ends

xlrf rf_a rf_1 rf_2 rf_b ladder
xllo_p lo_ap lo_1p lo_2p lo_bp ladder
xllo_n lo_an lo_1n lo_2n lo_bn ladder
xlif_p if_ap if_1p if_2p if_p ladder
xlif_n if_an if_1n if_2n if_n ladder

xlobias vdd vlocm vcas 0 lo_bias
xcmp vdd sense_p sense_n clk cmp 0 strongarm
xcw_vlocm vlocm 0 cparasitic C=20f
xcw_vcas vcas 0 cparasitic C=20f
xcw_sense_p sense_p 0 cparasitic C=15f
xcw_sense_n sense_n 0 cparasitic C=15f

* A 125 GHz marker on a node of its own holds the step to about 2 ps from 4 ns on. A periodic pulse
* would not, because ngspice sets its breakpoints for the first period only.
vgate gate 0 pwl(0 0 3.99n 0 4n 1)
amark gate tick marker
.model marker d_osc(cntl_array=[0 1] freq_array=[1e3 125e9] duty_cycle=0.5 init_phase=0 rise_delay=1f fall_delay=1f)
abridge [tick] [mark] marker_level
.model marker_level dac_bridge(out_low=0 out_high=1 t_rise=4p t_fall=4p)
rmark mark 0 1k

.options method=gear reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set numdgt=12
set wr_vecnames
op
let level = v(vdd)
setplot const
let vdd_level = op1.level
let code = 0

* replica error over every code with the step on, as the search sees it: one dc sweep of the
* code in each chop state, each point starting from the one before
alter vstep dc = vdd_level
alter vchop dc = 0
dc vsel 0 31 1
let diff0 = v(sense_p) - v(sense_n)
let read0 = 16 * (v(code4) gt vdd_level / 2) + 8 * (v(code3) gt vdd_level / 2) + 4 * (v(code2) gt vdd_level / 2) + 2 * (v(code1) gt vdd_level / 2) + (v(code0) gt vdd_level / 2)
setplot const
let diff0 = dc1.diff0
let read0 = dc1.read0
alter vchop dc = vdd_level
dc vsel 0 31 1
let err = (const.diff0 - (v(sense_p) - v(sense_n))) / 2
let read1 = 16 * (v(code4) gt vdd_level / 2) + 8 * (v(code3) gt vdd_level / 2) + 4 * (v(code2) gt vdd_level / 2) + 2 * (v(code1) gt vdd_level / 2) + (v(code0) gt vdd_level / 2)
setplot const
let err = dc2.err
let read1 = dc2.read1

* the code read back at every point of both sweeps must be the point's own
let misread = 0
let i = 0
while i < 32
  if (const.read0[i] ne i) or (const.read1[i] ne i)
    let misread = misread + 1
  end
  let i = i + 1
end
echo "code_misread = $&misread"
if misread > 0
  echo "the code pins did not hold the swept code"
  quit 1
end

* The search lands on the last code whose error is still positive, so that code is held.
let held = 0
let i = 0
while i < 32
  if err[i] > 0
    let held = i
  end
  let i = i + 1
end
echo "code = $&held"
rusage time

alter vstep dc = 0
alter vchop dc = 0
alter vsel dc = held

save v(rf_1) v(rf_2) v(lo_1p) v(lo_1n) v(lo_2p) v(lo_2n) v(if_1p) v(if_1n) v(if_2p) v(if_2n)
+ i(vprf_1) i(vprf_2) i(vplo_1p) i(vplo_1n) i(vplo_2p) i(vplo_2n) i(vpif_1p) i(vpif_1n) i(vpif_2p) i(vpif_2n)
tran 10p 24.01n 0 50n
wrdata taps.txt v(rf_1) v(rf_2) v(lo_1p) v(lo_1n) v(lo_2p) v(lo_2n) v(if_1p) v(if_1n) v(if_2p) v(if_2n)
+ i(vprf_1) i(vprf_2) i(vplo_1p) i(vplo_1n) i(vplo_2p) i(vplo_2n) i(vpif_1p) i(vpif_1n) i(vpif_2p) i(vpif_2n)
rusage time
.endc
.end
