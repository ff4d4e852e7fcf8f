Co-simulation smoke test: lawmix_cal in Icarus driving from a StrongARM with fixed inputs

* The inputs are fixed, so cmp never changes and every search runs to a rail. The first
* calibration has inp above inn, the second (after a reset at 1 us) has them swapped.
.param half_diff=2.5m

.include $ROOT/top/lawmix_cal.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

Vclk clk_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 100n 0 100.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd})
Rrst rst_src rst_n 50

Vinp inp_src 0 PWL(0 {0.9 + half_diff} 1000n {0.9 + half_diff} 1000.1n {0.9 - half_diff})
Vinn inn_src 0 PWL(0 {0.9 - half_diff} 1000n {0.9 - half_diff} 1000.1n {0.9 + half_diff})
Rinp inp_src inp 300
Rinn inn_src inn 300

xcmp vdd inp inn clk cmp vss strongarm
xcal vdd vss clk rst_n cmp code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ chop step_on cal_done cal_error lawmix_cal_cosim

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(cmp) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trim4) v(cal_done) v(cal_error)
tran 0.05n 1900n

let half = v(vdd)[0] / 2
set half = "$&half"
let code = (v(code4) gt $half) * 16 + (v(code3) gt $half) * 8 + (v(code2) gt $half) * 4
+ + (v(code1) gt $half) * 2 + (v(code0) gt $half)

foreach start 90n 1090n
  meas tran t_release when v(rst_n)=$half rise=1 from=$start
  meas tran t_edge when v(clk)=$half rise=1 from=$&t_release
  meas tran t_done when v(cal_done)=$half rise=1 from=$&t_release
  let cycles = floor((t_done - t_edge) / 20n + 0.5) + 1
  print cycles

  * the coarse code shows during the second null, the chop 1 code just before the load
  let t_coarse = t_edge + 15 * 20n + 5n
  let t_chop1 = t_edge + 34 * 20n + 5n
  let t_final = t_done + 5n
  meas tran coarse_code find code at=$&t_coarse
  meas tran chop1_code find code at=$&t_chop1
  meas tran final_code find code at=$&t_final
  meas tran error_level find v(cal_error) at=$&t_final
  meas tran trim_sign find v(trim4) at=$&t_final
  * a vector named after a node would hide that node in the next pass, so echo the flags
  let error_flag = error_level gt $half
  let sign_flag = trim_sign gt $half
  echo "cal_error = $&error_flag"
  echo "trim_negative = $&sign_flag"
end
.endc
.end
