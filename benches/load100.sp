* lawmix load100: the system bench with a resistive differential load on the IF port
.include ../build/xschem/lawmix_core.spice
.include ../top/lawmix.spice

xdut vdd 0 rf_in lo_p lo_n if_p if_n iref clk rst_n cal_done cal_error lawmix

* supply and reference; a corner may set iref_ua
.param iref_ua=20
vdd vdd 0 {vdd}
iiref 0 iref {iref_ua*1u}
riref iref 0 10meg

* Reset is held for 1.6 us, so that vrf settles at the reset code (the operating point sees the
* logic's outputs before reset reaches them). Then 45 cycles of the 50 MHz clock, resting high so
* that the comparator sits in reset, with rising edges at 1.56 + 20 k ns.
vclk clk_pulse 0 pulse({vdd} 0 1.55u 0.1n 0.1n 9.9n 20n 45)
* The clock stops high at cal_done, as the port allows. The comparator would otherwise keep
* deciding on the nulled chain, and such a decision stopped a run at fast devices, 105 C and 1.08 V.
bclk clk_source 0 v = max(v(clk_pulse), v(cal_done))
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 1.605u 0 1.6051u {vdd})
rrst rst_source rst_n 1k

* RF -20 dBm from 50 ohm and LO 7 dBm from 100 ohm differential, gated in whole cycles: a 6 ns
* burst at the reset code and one after calibration, each read over 4 ns from 2 ns after its start
* (whole cycles of the 0.5 GHz IF and of the 4.5 and 5 GHz tones that leak into it)
.param frf=5e9 flo=4.5e9 arf=0.0632456 alo=1.0
.param on1=1.5u off1=1.506u on2=4u
vrf1 rf_s1 0 sin(0 {arf} {frf} {on1})
vrf2 rf_s2 rf_s1 sin(0 {-arf} {frf} {off1})
vrf3 rf_s3 rf_s2 sin(0 {arf} {frf} {on2})
rrf rf_s3 rf_in 50
vlop1 lop_s1 0 sin(0 {alo} {flo} {on1})
vlop2 lop_s2 lop_s1 sin(0 {-alo} {flo} {off1})
vlop3 lop_s3 lop_s2 sin(0 {alo} {flo} {on2})
rlop lop_s3 lo_p 50
vlon1 lon_s1 0 sin(0 {-alo} {flo} {on1})
vlon2 lon_s2 lon_s1 sin(0 {alo} {flo} {off1})
vlon3 lon_s3 lon_s2 sin(0 {-alo} {flo} {on2})
rlon lon_s3 lo_n 50

* A 125 GHz marker on a node of its own holds the step to about 2 ps while its gate is high.
* A periodic pulse would not, because ngspice sets its breakpoints for the first period only.
vgate gate 0 pwl(0 0 {on1} 0 {on1+1p} 1 {on1+6.5n} 1 {on1+6.501n} 0 {on2} 0 {on2+1p} 1)
amark gate tick marker
.model marker d_osc(cntl_array=[0 1] freq_array=[1e3 125e9] duty_cycle=0.5 init_phase=0 rise_delay=1f fall_delay=1f)
abridge [tick] [mark] marker_level
.model marker_level dac_bridge(out_low=0 out_high=1 t_rise=4p t_fall=4p)
rmark mark 0 1k

* next stage, 150 fF a side, with rload across the port (100 ohm, or 1e9 for the high-impedance stage alone)
.param rload=100
cifp if_p 0 150f
cifn if_n 0 150f
rload if_p if_n {rload}
cdone cal_done 0 10f
cerror cal_error 0 10f

.options method=gear reltol=1e-3

.control
set wr_singlescale
set numdgt=12
set wr_vecnames
save v(if_p) v(if_n) v(cal_done) v(cal_error) v(vdd) i(vdd) v(xdut.xanalog.xcore.vrf) v(xdut.xanalog.xcore.vbias)
+ v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
tran 10p 4.0065u 0 50n
meas tran vdd_level find v(vdd) at=4u
let half = vdd_level / 2
meas tran t_done when v(cal_done)=$&half rise=1
let cycles = (t_done - 1.6u) / 20n
meas tran error_level find v(cal_error) at=4u
meas tran code_volts4 find v(xdut.code4) at=4u
meas tran code_volts3 find v(xdut.code3) at=4u
meas tran code_volts2 find v(xdut.code2) at=4u
meas tran code_volts1 find v(xdut.code1) at=4u
meas tran code_volts0 find v(xdut.code0) at=4u
let cal_error = error_level gt half
let code = 16 * (code_volts4 gt half) + 8 * (code_volts3 gt half) + 4 * (code_volts2 gt half) + 2 * (code_volts1 gt half) + (code_volts0 gt half)
meas tran supply_current avg i(vdd) from=4.002u to=4.006u
* vrf against vbias at the start of each window: what the RF tail gates still lack of the code held
meas tran vrf_uncal find v(xdut.xanalog.xcore.vrf) at=1.502u
meas tran vbias_uncal find v(xdut.xanalog.xcore.vbias) at=1.502u
meas tran vrf_cal find v(xdut.xanalog.xcore.vrf) at=4.002u
meas tran vbias_cal find v(xdut.xanalog.xcore.vbias) at=4.002u
let vrf_lag_uncal_mv = 1e3 * (vrf_uncal - vbias_uncal)
let vrf_lag_mv = 1e3 * (vrf_cal - vbias_cal)
let power_mw = -supply_current * vdd_level * 1e3
let supply_ma = -supply_current * 1e3
print cycles
print cal_error
print code
print power_mw
print supply_ma
print vrf_lag_uncal_mv
print vrf_lag_mv
wrdata if.txt v(if_p) v(if_n)
.endc
