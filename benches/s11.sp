s11: RF port match at codes 0 and 31
.include cells/spiral.spice
.include build/xschem/lawmix_core.spice
.include build/xschem/lo_bias.spice
.include build/xschem/strongarm.spice
.include top/lawmix_analog.spice

.param code=0

* supply, reference and code bits from the code parameter
vsup vdd 0 {vdd}
iiref vdd iref 20u
vc4 code4 0 {vdd*floor(code/16)}
vc3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0 0 {vdd*(code-2*floor(code/2))}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vchop chop 0 0
vstep step_on 0 0
* clock held high, so the comparator sits in reset and has one operating point
vclk clk 0 {vdd}

* RF source, LO ports terminated, next stage on the IF
vsrf srf 0 dc 0 ac 1
rsrf srf rf_in 50
rslop lo_p 0 50
rslon lo_n 0 50
cnextp if_p 0 150f
cnextn if_n 0 150f

xdut vdd 0 rf_in lo_p lo_n if_p if_n iref clk cmp code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 chop step_on lawmix_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* S11 from the port voltage behind a 1 V source in 50 ohm
ac lin 113 3.1e9 8.7e9
let s11_db = db(2*v(rf_in) - 1)
meas ac s11_code0_db max s11_db
wrdata s11_code0.txt s11_db
set s0 = "$&s11_code0_db"

alterparam code=31
reset
ac lin 113 3.1e9 8.7e9
let s11_db = db(2*v(rf_in) - 1)
meas ac s11_code31_db max s11_db
wrdata s11_code31.txt s11_db
set s31 = "$&s11_code31_db"

let both = vector(2)
let both[0] = $s0
let both[1] = $s31
let s11_max_db = vecmax(both)
echo "s11_max_db = $&s11_max_db"
.endc
.end
