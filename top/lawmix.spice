* lawmix top level
.include lawmix_analog.spice
.include lawmix_cal.spice

.subckt lawmix vdd vss rf_in lo_p lo_n if_p if_n iref clk rst_n cal_done cal_error
xanalog vdd vss rf_in lo_p lo_n if_p if_n iref clk cmp code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 chop step_on lawmix_analog
xcal vdd vss clk rst_n cmp code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 chop step_on cal_done cal_error lawmix_cal_cosim

* control routes from the logic to the core, about 150 um each
xw0 code0 vss cparasitic C=15f
xw1 code1 vss cparasitic C=15f
xw2 code2 vss cparasitic C=15f
xw3 code3 vss cparasitic C=15f
xw4 code4 vss cparasitic C=15f
xw5 trim0 vss cparasitic C=15f
xw6 trim1 vss cparasitic C=15f
xw7 trim2 vss cparasitic C=15f
xw8 trim3 vss cparasitic C=15f
xw9 trim4 vss cparasitic C=15f
xw10 chop vss cparasitic C=15f
xw11 step_on vss cparasitic C=15f
xw12 cmp vss cparasitic C=15f
.ends lawmix
