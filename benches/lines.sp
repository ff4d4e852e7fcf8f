lines: ladder cutoff, transmission and section delay of every line side
.include cells/spiral.spice
.include build/xschem/lawmix_core.spice
.include top/lawmix_analog.spice

* supply, reference, typical calibrated code 11, calibration controls held
vsup vdd 0 {vdd}
iiref vdd iref 20u
vc4 code4 0 0
vc3 code3 0 {vdd}
vc2 code2 0 0
vc1 code1 0 {vdd}
vc0 code0 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vchop chop 0 0
vstep step_on 0 0
* clock held high, so the comparator sits in reset and has one operating point
vclk clk 0 {vdd}

* RF and LO sources, 50 ohm a side, off unless under test
vsrf srf 0 dc 0 ac 0
rsrf srf rf_in 50
vslop slop 0 dc 0 ac 0
rslop slop lo_p 50
vslon slon 0 dc 0 ac 0
rslon slon lo_n 50

* The IF line starts at its reverse termination inside the IP, so a current
* into that node stands for a source whose 50 ohm is the termination itself.
iifp 0 xdut.if_ap dc 0 ac 0
iifn 0 xdut.if_an dc 0 ac 0

* next stage
cnextp if_p 0 150f
cnextn if_n 0 150f

xdut vdd 0 rf_in lo_p lo_n if_p if_n iref clk cmp code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 chop step_on lawmix_analog

.control
set num_threads=1
op

* Tap capacitance at 1 GHz from the tap current, which is the difference of the
* currents through the spirals on either side. The spiral impedance here must
* match cells/spiral.spice. The row's cutoff is the ladder cutoff 1/(pi sqrt(L C))
* at the largest tap of the side, and the section delay is sqrt(L C) with C the
* mean of its two taps. Group delay through the side is not used because it
* would count the terminations, and the RF one returns through the 10 pF on vrf.
*
* cutoff_3db is the first -3 dB point against 1 GHz of the transmission to the
* far end, taken from the voltage behind the 50 ohm at the line start (start
* node plus source current times 50 ohm), so the DC block's high-pass drops out.
* It includes spiral loss and the terminations and is printed beside the row.

set lsec = 1.06e-9

* RF
alter vsrf ac = 1
ac dec 200 1e9 30e9
let h = abs(v(xdut.rf_b)/(v(xdut.rf_a)+v(srf)-v(rf_in)))
let hn = h/h[0]
meas ac fc when hn=0.70711 fall=1
let cutoff_3db_rf_ghz = fc/1e9
set cutoff_3db_rf = "$&cutoff_3db_rf_ghz"
ac lin 1 1e9 1e9
let rs_full = 2*pi*5.2e9*$lsec/16
let zfull = 1/(1/(rs_full + j(2*pi*frequency*$lsec)) + 1/(256*rs_full))
let zhalf = zfull/2
let i_in = (v(xdut.rf_a)-v(xdut.rf_1))/zhalf
let i_mid = (v(xdut.rf_1)-v(xdut.rf_2))/zfull
let i_out = (v(xdut.rf_2)-v(xdut.rf_b))/zhalf
let c1 = imag((i_in-i_mid)/v(xdut.rf_1))/(2*pi*frequency)
let c2 = imag((i_mid-i_out)/v(xdut.rf_2))/(2*pi*frequency)
let tap_rf_1_ff = 1e15*real(c1)
let tap_rf_2_ff = 1e15*real(c2)
let delay_rf_ps = 1e12*sqrt($lsec*real(c1+c2)/2)
let cutoff_rf_ghz = 1e-9/(pi*sqrt($lsec*(real(c1+c2)+abs(real(c1-c2)))/2))
echo "tap_rf_1_ff = $&tap_rf_1_ff"
echo "tap_rf_2_ff = $&tap_rf_2_ff"
echo "delay_rf_ps = $&delay_rf_ps"
echo "cutoff_rf_ghz = $&cutoff_rf_ghz"
echo "cutoff_3db_rf_ghz = $cutoff_3db_rf"
set delay_rf = "$&delay_rf_ps"
set cutoff_rf = "$&cutoff_rf_ghz"
alter vsrf ac = 0

* LO p
alter vslop ac = 1
ac dec 200 1e9 30e9
let h = abs(v(xdut.lo_bp)/(v(xdut.lo_ap)+v(slop)-v(lo_p)))
let hn = h/h[0]
meas ac fc when hn=0.70711 fall=1
let cutoff_3db_lo_p_ghz = fc/1e9
set cutoff_3db_lo_p = "$&cutoff_3db_lo_p_ghz"
ac lin 1 1e9 1e9
let rs_full = 2*pi*5.2e9*$lsec/16
let zfull = 1/(1/(rs_full + j(2*pi*frequency*$lsec)) + 1/(256*rs_full))
let zhalf = zfull/2
let i_in = (v(xdut.lo_ap)-v(xdut.lo_1p))/zhalf
let i_mid = (v(xdut.lo_1p)-v(xdut.lo_2p))/zfull
let i_out = (v(xdut.lo_2p)-v(xdut.lo_bp))/zhalf
let c1 = imag((i_in-i_mid)/v(xdut.lo_1p))/(2*pi*frequency)
let c2 = imag((i_mid-i_out)/v(xdut.lo_2p))/(2*pi*frequency)
let tap_lo_1p_ff = 1e15*real(c1)
let tap_lo_2p_ff = 1e15*real(c2)
let delay_lo_p_ps = 1e12*sqrt($lsec*real(c1+c2)/2)
let cutoff_lo_p_ghz = 1e-9/(pi*sqrt($lsec*(real(c1+c2)+abs(real(c1-c2)))/2))
echo "tap_lo_1p_ff = $&tap_lo_1p_ff"
echo "tap_lo_2p_ff = $&tap_lo_2p_ff"
echo "delay_lo_p_ps = $&delay_lo_p_ps"
echo "cutoff_lo_p_ghz = $&cutoff_lo_p_ghz"
echo "cutoff_3db_lo_p_ghz = $cutoff_3db_lo_p"
set delay_lo_p = "$&delay_lo_p_ps"
set cutoff_lo_p = "$&cutoff_lo_p_ghz"
alter vslop ac = 0

* LO n
alter vslon ac = 1
ac dec 200 1e9 30e9
let h = abs(v(xdut.lo_bn)/(v(xdut.lo_an)+v(slon)-v(lo_n)))
let hn = h/h[0]
meas ac fc when hn=0.70711 fall=1
let cutoff_3db_lo_n_ghz = fc/1e9
set cutoff_3db_lo_n = "$&cutoff_3db_lo_n_ghz"
ac lin 1 1e9 1e9
let rs_full = 2*pi*5.2e9*$lsec/16
let zfull = 1/(1/(rs_full + j(2*pi*frequency*$lsec)) + 1/(256*rs_full))
let zhalf = zfull/2
let i_in = (v(xdut.lo_an)-v(xdut.lo_1n))/zhalf
let i_mid = (v(xdut.lo_1n)-v(xdut.lo_2n))/zfull
let i_out = (v(xdut.lo_2n)-v(xdut.lo_bn))/zhalf
let c1 = imag((i_in-i_mid)/v(xdut.lo_1n))/(2*pi*frequency)
let c2 = imag((i_mid-i_out)/v(xdut.lo_2n))/(2*pi*frequency)
let tap_lo_1n_ff = 1e15*real(c1)
let tap_lo_2n_ff = 1e15*real(c2)
let delay_lo_n_ps = 1e12*sqrt($lsec*real(c1+c2)/2)
let cutoff_lo_n_ghz = 1e-9/(pi*sqrt($lsec*(real(c1+c2)+abs(real(c1-c2)))/2))
echo "tap_lo_1n_ff = $&tap_lo_1n_ff"
echo "tap_lo_2n_ff = $&tap_lo_2n_ff"
echo "delay_lo_n_ps = $&delay_lo_n_ps"
echo "cutoff_lo_n_ghz = $&cutoff_lo_n_ghz"
echo "cutoff_3db_lo_n_ghz = $cutoff_3db_lo_n"
set delay_lo_n = "$&delay_lo_n_ps"
set cutoff_lo_n = "$&cutoff_lo_n_ghz"
alter vslon ac = 0

* IF p, from the reverse termination to the output
alter iifp ac = 1
ac dec 200 1e9 30e9
let h = abs(v(if_p))
let hn = h/h[0]
meas ac fc when hn=0.70711 fall=1
let cutoff_3db_if_p_ghz = fc/1e9
set cutoff_3db_if_p = "$&cutoff_3db_if_p_ghz"
ac lin 1 1e9 1e9
let rs_full = 2*pi*5.2e9*$lsec/16
let zfull = 1/(1/(rs_full + j(2*pi*frequency*$lsec)) + 1/(256*rs_full))
let zhalf = zfull/2
let i_in = (v(xdut.if_ap)-v(xdut.if_1p))/zhalf
let i_mid = (v(xdut.if_1p)-v(xdut.if_2p))/zfull
let i_out = (v(xdut.if_2p)-v(if_p))/zhalf
let c1 = imag((i_in-i_mid)/v(xdut.if_1p))/(2*pi*frequency)
let c2 = imag((i_mid-i_out)/v(xdut.if_2p))/(2*pi*frequency)
let tap_if_1p_ff = 1e15*real(c1)
let tap_if_2p_ff = 1e15*real(c2)
let delay_if_p_ps = 1e12*sqrt($lsec*real(c1+c2)/2)
let cutoff_if_p_ghz = 1e-9/(pi*sqrt($lsec*(real(c1+c2)+abs(real(c1-c2)))/2))
echo "tap_if_1p_ff = $&tap_if_1p_ff"
echo "tap_if_2p_ff = $&tap_if_2p_ff"
echo "delay_if_p_ps = $&delay_if_p_ps"
echo "cutoff_if_p_ghz = $&cutoff_if_p_ghz"
echo "cutoff_3db_if_p_ghz = $cutoff_3db_if_p"
set delay_if_p = "$&delay_if_p_ps"
set cutoff_if_p = "$&cutoff_if_p_ghz"
alter iifp ac = 0

* IF n
alter iifn ac = 1
ac dec 200 1e9 30e9
let h = abs(v(if_n))
let hn = h/h[0]
meas ac fc when hn=0.70711 fall=1
let cutoff_3db_if_n_ghz = fc/1e9
set cutoff_3db_if_n = "$&cutoff_3db_if_n_ghz"
ac lin 1 1e9 1e9
let rs_full = 2*pi*5.2e9*$lsec/16
let zfull = 1/(1/(rs_full + j(2*pi*frequency*$lsec)) + 1/(256*rs_full))
let zhalf = zfull/2
let i_in = (v(xdut.if_an)-v(xdut.if_1n))/zhalf
let i_mid = (v(xdut.if_1n)-v(xdut.if_2n))/zfull
let i_out = (v(xdut.if_2n)-v(if_n))/zhalf
let c1 = imag((i_in-i_mid)/v(xdut.if_1n))/(2*pi*frequency)
let c2 = imag((i_mid-i_out)/v(xdut.if_2n))/(2*pi*frequency)
let tap_if_1n_ff = 1e15*real(c1)
let tap_if_2n_ff = 1e15*real(c2)
let delay_if_n_ps = 1e12*sqrt($lsec*real(c1+c2)/2)
let cutoff_if_n_ghz = 1e-9/(pi*sqrt($lsec*(real(c1+c2)+abs(real(c1-c2)))/2))
echo "tap_if_1n_ff = $&tap_if_1n_ff"
echo "tap_if_2n_ff = $&tap_if_2n_ff"
echo "delay_if_n_ps = $&delay_if_n_ps"
echo "cutoff_if_n_ghz = $&cutoff_if_n_ghz"
echo "cutoff_3db_if_n_ghz = $cutoff_3db_if_n"
set delay_if_n = "$&delay_if_n_ps"
set cutoff_if_n = "$&cutoff_if_n_ghz"
alter iifn ac = 0

* LO and IF driven differentially, for information beside the single-ended row
alter vslop ac = 1
alter vslon ac = -1
ac lin 1 1e9 1e9
let rs_full = 2*pi*5.2e9*$lsec/16
let zfull = 1/(1/(rs_full + j(2*pi*frequency*$lsec)) + 1/(256*rs_full))
let zhalf = zfull/2
let i_in = (v(xdut.lo_ap)-v(xdut.lo_1p))/zhalf
let i_mid = (v(xdut.lo_1p)-v(xdut.lo_2p))/zfull
let i_out = (v(xdut.lo_2p)-v(xdut.lo_bp))/zhalf
let c1 = imag((i_in-i_mid)/v(xdut.lo_1p))/(2*pi*frequency)
let c2 = imag((i_mid-i_out)/v(xdut.lo_2p))/(2*pi*frequency)
let tap_lo_1_diff_ff = 1e15*real(c1)
let tap_lo_2_diff_ff = 1e15*real(c2)
let cutoff_lo_diff_ghz = 1e-9/(pi*sqrt($lsec*(real(c1+c2)+abs(real(c1-c2)))/2))
echo "tap_lo_1_diff_ff = $&tap_lo_1_diff_ff"
echo "tap_lo_2_diff_ff = $&tap_lo_2_diff_ff"
echo "cutoff_lo_diff_ghz = $&cutoff_lo_diff_ghz"
alter vslop ac = 0
alter vslon ac = 0
alter iifp ac = 1
alter iifn ac = -1
ac lin 1 1e9 1e9
let rs_full = 2*pi*5.2e9*$lsec/16
let zfull = 1/(1/(rs_full + j(2*pi*frequency*$lsec)) + 1/(256*rs_full))
let zhalf = zfull/2
let i_in = (v(xdut.if_ap)-v(xdut.if_1p))/zhalf
let i_mid = (v(xdut.if_1p)-v(xdut.if_2p))/zfull
let i_out = (v(xdut.if_2p)-v(if_p))/zhalf
let c1 = imag((i_in-i_mid)/v(xdut.if_1p))/(2*pi*frequency)
let c2 = imag((i_mid-i_out)/v(xdut.if_2p))/(2*pi*frequency)
let tap_if_1_diff_ff = 1e15*real(c1)
let tap_if_2_diff_ff = 1e15*real(c2)
let cutoff_if_diff_ghz = 1e-9/(pi*sqrt($lsec*(real(c1+c2)+abs(real(c1-c2)))/2))
echo "tap_if_1_diff_ff = $&tap_if_1_diff_ff"
echo "tap_if_2_diff_ff = $&tap_if_2_diff_ff"
echo "cutoff_if_diff_ghz = $&cutoff_if_diff_ghz"
alter iifp ac = 0
alter iifn ac = 0

* worst over the five sides
let cutoff = vector(5)
let cutoff[0] = $cutoff_rf
let cutoff[1] = $cutoff_lo_p
let cutoff[2] = $cutoff_lo_n
let cutoff[3] = $cutoff_if_p
let cutoff[4] = $cutoff_if_n
let cutoff_3db = vector(5)
let cutoff_3db[0] = $cutoff_3db_rf
let cutoff_3db[1] = $cutoff_3db_lo_p
let cutoff_3db[2] = $cutoff_3db_lo_n
let cutoff_3db[3] = $cutoff_3db_if_p
let cutoff_3db[4] = $cutoff_3db_if_n
let delay = vector(5)
let delay[0] = $delay_rf
let delay[1] = $delay_lo_p
let delay[2] = $delay_lo_n
let delay[3] = $delay_if_p
let delay[4] = $delay_if_n
let cutoff_ghz = vecmin(cutoff)
let cutoff_3db_ghz = vecmin(cutoff_3db)
let delay_mean_ps = mean(delay)
let delay_spread_pct = 100*(vecmax(delay) - vecmin(delay))/delay_mean_ps
echo "cutoff_ghz = $&cutoff_ghz"
echo "cutoff_3db_ghz = $&cutoff_3db_ghz"
echo "delay_mean_ps = $&delay_mean_ps"
echo "delay_spread_pct = $&delay_spread_pct"
.endc
.end
