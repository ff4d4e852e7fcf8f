* lawmix band: calibration from reset, then gain at five RF frequencies with the LO 0.5 GHz below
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

* RF -20 dBm from 50 ohm and LO 7 dBm from 100 ohm differential, one burst per frequency, read
* from 2 ns after its start. The IF window must hold whole cycles of the LO and RF that leak into
* the IF: 4 ns does at 4.5, 6.0 and 7.5 GHz (6 ns bursts), while 3.1 and 8.7 GHz need 10 ns
* (12 ns bursts), since 2.6 and 8.2 GHz complete whole cycles only in multiples of 10 ns.
.param arf=0.0632456 alo=1.0
brf rf_s 0 v = {arf} * (
+ sin(2*pi*3.1e9*(time-4000n))*(u(time-4000n)-u(time-4012n)) +
+ sin(2*pi*4.5e9*(time-4012n))*(u(time-4012n)-u(time-4018n)) +
+ sin(2*pi*6.0e9*(time-4018n))*(u(time-4018n)-u(time-4024n)) +
+ sin(2*pi*7.5e9*(time-4024n))*(u(time-4024n)-u(time-4030n)) +
+ sin(2*pi*8.7e9*(time-4030n))*(u(time-4030n)-u(time-4042n)))
rrf rf_s rf_in 50
blop lop_s 0 v = {alo} * (
+ sin(2*pi*2.6e9*(time-4000n))*(u(time-4000n)-u(time-4012n)) +
+ sin(2*pi*4.0e9*(time-4012n))*(u(time-4012n)-u(time-4018n)) +
+ sin(2*pi*5.5e9*(time-4018n))*(u(time-4018n)-u(time-4024n)) +
+ sin(2*pi*7.0e9*(time-4024n))*(u(time-4024n)-u(time-4030n)) +
+ sin(2*pi*8.2e9*(time-4030n))*(u(time-4030n)-u(time-4042n)))
rlop lop_s lo_p 50
blon lon_s 0 v = {-alo} * (
+ sin(2*pi*2.6e9*(time-4000n))*(u(time-4000n)-u(time-4012n)) +
+ sin(2*pi*4.0e9*(time-4012n))*(u(time-4012n)-u(time-4018n)) +
+ sin(2*pi*5.5e9*(time-4018n))*(u(time-4018n)-u(time-4024n)) +
+ sin(2*pi*7.0e9*(time-4024n))*(u(time-4024n)-u(time-4030n)) +
+ sin(2*pi*8.2e9*(time-4030n))*(u(time-4030n)-u(time-4042n)))
rlon lon_s lo_n 50

* A 125 GHz marker on a node of its own holds the step to about 2 ps while its gate is high.
* A periodic pulse would not, because ngspice sets its breakpoints for the first period only.
vgate gate 0 pwl(0 0 4u 0 4.000001u 1)
amark gate tick marker
.model marker d_osc(cntl_array=[0 1] freq_array=[1e3 125e9] duty_cycle=0.5 init_phase=0 rise_delay=1f fall_delay=1f)
abridge [tick] [mark] marker_level
.model marker_level dac_bridge(out_low=0 out_high=1 t_rise=4p t_fall=4p)
rmark mark 0 1k

* next stages
cifp if_p 0 150f
cifn if_n 0 150f
cdone cal_done 0 10f
cerror cal_error 0 10f

.options method=gear reltol=1e-3

.control
set wr_singlescale
set numdgt=12
set wr_vecnames
save v(if_p) v(if_n) v(cal_done) v(vdd) v(rf_s) v(rf_in)
tran 10p 4.043u 0 50n
meas tran vdd_level find v(vdd) at=4u
let half = vdd_level / 2
meas tran t_done when v(cal_done)=$&half rise=1
let cycles = (t_done - 1.6u) / 20n
print cycles
wrdata if.txt v(if_p) v(if_n) v(rf_s) v(rf_in)
.endc
