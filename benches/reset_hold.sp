* lawmix_cal with reset held and no clock: the outputs must sit at the reset values
.include ../top/lawmix_cal.spice

xcal vdd 0 clk rst_n cmp code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ chop step_on cal_done cal_error lawmix_cal_cosim
vdd vdd 0 {vdd}

* no clock, reset low, comparator output low, each through its source resistance
vclk clk_source 0 0
rclk clk_source clk 50
vrst rst_source 0 0
rrst rst_source rst_n 1k
vcmp cmp_source 0 0
rcmp cmp_source cmp 1k

* the core's control inputs and the next stages, as loads
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
ctrim4 trim4 0 20f
ctrim3 trim3 0 20f
ctrim2 trim2 0 20f
ctrim1 trim1 0 20f
ctrim0 trim0 0 20f
cchop chop 0 20f
cstep step_on 0 20f
cdone cal_done 0 10f
cerror cal_error 0 10f

.control
save all
tran 0.1n 200n
meas tran code_volts4 find v(code4) at=150n
meas tran code_volts3 find v(code3) at=150n
meas tran code_volts2 find v(code2) at=150n
meas tran code_volts1 find v(code1) at=150n
meas tran code_volts0 find v(code0) at=150n
meas tran done_volts find v(cal_done) at=150n
meas tran step_volts find v(step_on) at=150n
meas tran supply find v(vdd) at=150n
let half = supply / 2
let reset_code = 16 * (code_volts4 gt half) + 8 * (code_volts3 gt half) + 4 * (code_volts2 gt half) + 2 * (code_volts1 gt half) + (code_volts0 gt half)
let reset_done = done_volts gt half
let reset_step = step_volts gt half
print reset_code
print reset_done
print reset_step
.endc
