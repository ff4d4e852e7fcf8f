nf: SSB noise figure estimate of the RF path, switches static
.include cells/spiral.spice
.include build/xschem/lawmix_core.spice
.include top/lawmix_analog.spice

* Estimate only. ngspice has no periodic noise analysis, so the switches are
* held at their on-state point (lo_p high, lo_n low) and the static noise
* figure is raised by pi^2/4: a hard-switched pair passes the RF path's white
* noise at full power but the signal at 2/pi. Noise of the IF terminations gets
* the same factor, which overstates it.

* supply, reference, reset code 16
vsup vdd 0 {vdd}
iiref vdd iref 20u
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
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
op
echo "gate_on = $&v(xdut.lo_1p)"
echo "gate_off = $&v(xdut.lo_1n)"
echo "tail_drain = $&v(xdut.xcore.xcell1_tail)"

* F at 290 K from the input-referred density, the source resistor taken noiseless
noise v(if_p,if_n) vsrf lin 57 3.1e9 8.7e9
setplot noise1
let nf = 10*log10((1 + inoise_spectrum^2/(4*1.380649e-23*290*50))*pi^2/4)
* 100 MHz steps: index 19 is 5 GHz
let nf_ssb_db = nf[19]
let nf_3g1_db = nf[0]
let nf_8g7_db = nf[56]
let nf_max_db = vecmax(nf)
let f_check_ghz = real(frequency[19])/1e9
echo "f_check_ghz = $&f_check_ghz"
echo "nf_ssb_db = $&nf_ssb_db"
echo "nf_3g1_db = $&nf_3g1_db"
echo "nf_8g7_db = $&nf_8g7_db"
echo "nf_max_db = $&nf_max_db"
.endc
.end
