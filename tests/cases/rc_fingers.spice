* parallel fingers: 0.4 ohm to a hub, one finger through 1 ohm and three through 3 ohm
.subckt fingers rf_1 vss
Rw0 rf_1 rf_1__label1xn0 0.4
Rw1 rf_1__label1xn0 rf_1__label1xt1 1.0
Rw2 rf_1__label1xn0 rf_1__label1xt2 3.0
X0 tail rf_1__label1xt1 vss vss sg13_lv_nmos w=2u l=0.13u
X1 vss rf_1__label1xt2 tail vss sg13_lv_nmos w=2u l=0.13u
X2 tail rf_1__label1xt2 vss vss sg13_lv_nmos w=2u l=0.13u
X3 vss rf_1__label1xt2 tail vss sg13_lv_nmos
+ w=2u l=0.13u
.ends fingers
