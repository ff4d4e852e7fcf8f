StrongARM comparator: trip point and decision delay

* The trip point is found by bisection on a held input, one strobe a run, at each common
* mode. The delay runs then toggle the input 0.5 mV either side of that common mode's trip.
.param vcm=0.9 held=0 step_on=0 trip=0 overdrive=0.5m
.param dlo={trip - overdrive} dhi={trip + overdrive}

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, high at start so the latch begins in reset
Vclk clk_src 0 PULSE({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
Rclk clk_src clk 50

* inputs, common mode plus half the differential on each side
Vcm cm 0 {vcm}
Vsp cm inp_src PULSE({-held/2 - step_on*dlo/2} {-held/2 - step_on*dhi/2} 20n 0.1n 0.1n 19.9n 40n)
Vsn cm inn_src PULSE({held/2 + step_on*dlo/2} {held/2 + step_on*dhi/2} 20n 0.1n 0.1n 19.9n 40n)
Rinp inp_src inp 300
Rinn inn_src inn 300

xdut vdd inp inn clk q vss strongarm

* next stage, a logic input and its route
Cq q 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(q)

* vectors die with each plot, so results are carried in variables
set worst = 0
foreach cm 0.9 0.75 1.05
  alterparam vcm = $cm
  alterparam step_on = 0
  set low = -15m
  set high = 15m
  repeat 11
    let middle = ($low + $high) / 2
    alterparam held = $&middle
    reset
    tran 0.02n 19.8n
    let half = v(vdd)[0] / 2
    set half = "$&half"
    meas tran q_read find v(q) at=19.5n
    if q_read > half
      set high = "$&middle"
    else
      set low = "$&middle"
    end
  end
  let trip = ($low + $high) / 2
  set trip = "$&trip"
  if $cm = 0.9
    let offset_mv = trip * 1000
    print offset_mv
  end

  alterparam held = 0
  alterparam step_on = 1
  alterparam trip = $trip
  reset
  tran 0.01n 80n
  meas tran delay_rise trig v(clk) val=$half fall=2 targ v(q) val=$half rise=1 td=25n
  meas tran delay_fall trig v(clk) val=$half fall=3 targ v(q) val=$half fall=1 td=45n
  let worst = max(max(delay_rise, delay_fall), $worst)
  set worst = "$&worst"
end
let delay_ns = $worst * 1e9
print delay_ns
.endc
.end
