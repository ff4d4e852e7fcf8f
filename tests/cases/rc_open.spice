* one finger of rf_1 sits on a piece of the net with no wire to the pin
.subckt open rf_1 vss
Rw0 rf_1 rf_1__label1xt0 0.5
Rw1 rf_1__label1xn5 rf_1__label1xt9 0.5
X0 tail rf_1__label1xt0 vss vss sg13_lv_nmos w=2u l=0.13u
X1 tail rf_1__label1xt9 vss vss sg13_lv_nmos w=2u l=0.13u
.ends open
