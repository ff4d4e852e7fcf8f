nf: SSB noise figure estimate of the RF path at the calibrated code, switches static
.include cells/spiral.spice
.include build/xschem/lawmix_core.spice
.include top/lawmix_analog.spice

* Estimate only. ngspice has no periodic noise analysis, so the switches are
* held at their on-state point (lo_p high, lo_n low) and the static noise
* figure is raised by pi^2/4: a hard-switched pair passes the RF path's white
* noise at full power but the signal at 2/pi. Noise of the IF terminations gets
* the same factor, which overstates it.

* supply and reference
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

* RF source with a noiseless 50 ohm, its noise taken at 290 K below
vsrf srf 0 dc 0 ac 1
rsrf srf rf_in 50 noisy=0

* LO off at its ports. A 1 uH choke from vlocm + 0.5 V and vlocm - 0.5 V at the
* line starts holds the switch gates at the LO peak without loading the line.
rslop lo_p 0 50
rslon lo_n 0 50
ecm cm 0 xdut.vlocm 0 1
vonp holdp cm 0.5
vonn cm holdn 0.5
lholdp holdp xdut.lo_ap 1u
lholdn holdn xdut.lo_an 1u
cnextp if_p 0 150f
cnextn if_n 0 150f

xdut vdd 0 rf_in lo_p lo_n if_p if_n iref clk cmp code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 chop step_on lawmix_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(vdd)
setplot const
let vdd_level = op1.level

* calibrated code, found as in the lines bench: replica error over every code in both chop
* states with the step on, then the last code whose error is still positive
alter vstep dc = vdd_level
alter vchop dc = 0
dc vsel 0 31 1
let diff0 = v(xdut.sense_p) - v(xdut.sense_n)
let read0 = 16 * (v(code4) gt vdd_level / 2) + 8 * (v(code3) gt vdd_level / 2) + 4 * (v(code2) gt vdd_level / 2) + 2 * (v(code1) gt vdd_level / 2) + (v(code0) gt vdd_level / 2)
setplot const
let diff0 = dc1.diff0
let read0 = dc1.read0
alter vchop dc = vdd_level
dc vsel 0 31 1
let err = (const.diff0 - (v(xdut.sense_p) - v(xdut.sense_n))) / 2
let read1 = 16 * (v(code4) gt vdd_level / 2) + 8 * (v(code3) gt vdd_level / 2) + 4 * (v(code2) gt vdd_level / 2) + 2 * (v(code1) gt vdd_level / 2) + (v(code0) gt vdd_level / 2)
setplot const
let err = dc2.err
let read1 = dc2.read1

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

let held = 0
let i = 0
while i < 32
  if err[i] > 0
    let held = i
  end
  let i = i + 1
end
echo "code = $&held"

* operating point at that code, step and chop off
alter vstep dc = 0
alter vchop dc = 0
alter vsel dc = held
op
echo "gate_on = $&v(xdut.lo_1p)"
echo "gate_off = $&v(xdut.lo_1n)"
echo "tail_drain = $&v(xdut.xcore.xcell1_tail)"

* F at 290 K from the input-referred density, the source resistor taken noiseless
* the spectra are the plot before the integrated noise, whose name depends on the analyses before
noise v(if_p,if_n) vsrf lin 57 3.1e9 8.7e9
setplot previous
let nf = 10*log10((1 + inoise_spectrum^2/(4*1.380649e-23*290*50))*pi^2/4)
wrdata nf.txt nf

* 100 MHz steps from 3.1 GHz: the five RF points are indices 0, 14, 29, 44 and 56
let f_check_ghz = real(frequency[29])/1e9
let nf_3g1_db = nf[0]
let nf_4g5_db = nf[14]
let nf_6g0_db = nf[29]
let nf_7g5_db = nf[44]
let nf_8g7_db = nf[56]
let points = vector(5)
let points[0] = nf_3g1_db
let points[1] = nf_4g5_db
let points[2] = nf_6g0_db
let points[3] = nf_7g5_db
let points[4] = nf_8g7_db
let nf_ssb_db = vecmax(points)
let nf_max_db = vecmax(nf)
echo "f_check_ghz = $&f_check_ghz"
echo "nf_3g1_db = $&nf_3g1_db"
echo "nf_4g5_db = $&nf_4g5_db"
echo "nf_6g0_db = $&nf_6g0_db"
echo "nf_7g5_db = $&nf_7g5_db"
echo "nf_8g7_db = $&nf_8g7_db"
echo "nf_ssb_db = $&nf_ssb_db"
echo "nf_max_db = $&nf_max_db"
.endc
.end
