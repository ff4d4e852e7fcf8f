spiral Q over the band
.include cells/spiral.spice

* full and half sections, driven by a test current
xfull full 0 spiral l=1.06n
xhalf half 0 spiral l=0.53n
ifull full 0 dc 0 ac 1
ihalf half 0 dc 0 ac 1

.control
set num_threads=1
ac lin 561 3e9 8.8e9
let qfull = imag(v(full))/real(v(full))
let qhalf = imag(v(half))/real(v(half))
let dq = deriv(qfull)
meas ac q_3g1 find qfull at=3.1e9
meas ac q_5g2 find qfull at=5.2e9
meas ac q_8g7 find qfull at=8.7e9
meas ac q_peak max qfull
meas ac f_peak when dq=0
meas ac q_half_5g2 find qhalf at=5.2e9

let q_min = q_3g1
if q_5g2 < q_min
  let q_min = q_5g2
end
if q_8g7 < q_min
  let q_min = q_8g7
end
let f_peak_ghz = f_peak/1e9
echo "q_min = $&q_min"
echo "f_peak_ghz = $&f_peak_ghz"
.endc
.end
