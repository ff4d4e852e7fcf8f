* lawmix system: whole circuit from reset, gain at the reset code and after calibration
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
vclk clk_source 0 pulse({vdd} 0 1.55u 0.1n 0.1n 9.9n 20n 45)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 1.605u 0 1.6051u {vdd})
rrst rst_source rst_n 1k

* RF -20 dBm from 50 ohm and LO 7 dBm from 100 ohm differential, gated in whole cycles
.param frf=5e9 flo=4.5e9 arf=0.0632456 alo=1.0
.param on1=1.5u off1=1.52u on2=4u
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

* steps of at most 2 ps inside the two tone windows, from the edges of a marker pulse on a node of its own,
* because the step control alone can stride across a whole window of a tone that starts late in the run
vmark mark 0 pulse(0 1 {on1} 2p 2p 0 4p 3000)
rmark mark 0 1k
vmark2 mark2 0 pulse(0 1 {on2} 2p 2p 0 4p 3250)
rmark2 mark2 0 1k

* next stages
cifp if_p 0 150f
cifn if_n 0 150f
cdone cal_done 0 10f
cerror cal_error 0 10f

.options method=gear reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(cal_done) v(cal_error) v(vdd) i(vdd)
+ v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ @n.xdut.xanalog.xcore.xcell1.xm1.nsg13_lv_nmos[vsat] @n.xdut.xanalog.xcore.xcell2.xm1.nsg13_lv_nmos[vsat]
tran 10p 4.013u 0 50n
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
meas tran supply_current avg i(vdd) from=4.002u to=4.012u
let power_mw = -supply_current * vdd_level * 1e3

* tail Vds above saturation at its lowest, which is the LO crossing
meas tran margin1 min @n.xdut.xanalog.xcore.xcell1.xm1.nsg13_lv_nmos[vsat] from=4.002u to=4.012u
meas tran margin2 min @n.xdut.xanalog.xcore.xcell2.xm1.nsg13_lv_nmos[vsat] from=4.002u to=4.012u
let headroom_mv = 1e3 * (margin1 + margin2 - abs(margin1 - margin2)) / 2
print cycles
print cal_error
print code
print power_mw
print headroom_mv
wrdata if.txt v(if_p) v(if_n)
.endc
