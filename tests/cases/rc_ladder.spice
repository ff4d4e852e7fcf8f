* ladder, a Magic RC netlist by hand: rf_1 reaches its one finger through 0.5 + 0.25 + 0 + 0.75 ohm
.subckt ladder rf_1 vss
Rw0 rf_1 rf_1__label1xn0 0.5
Rw1 rf_1__label1xn0 rf_1__label1xn1 250m
Rw2 rf_1__label1xn1 rf_1__label1xn2 0
Rw3 rf_1__label1xn2 rf_1__label1xt0 0.75
Cw0 rf_1__label1xn0 vss 1.2e-15
X0 tail rf_1__label1xt0 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
.ends ladder
