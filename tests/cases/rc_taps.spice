* two taps, 1 ohm and 3 ohm, and a vss tree: the pin 0.1 ohm to a hub, then tail 1 0.2, tail 2 0.3,
* replica a 0.5 and replica b 1.0 ohm
.subckt taps rf_1 rf_2 vss
Rw0 rf_1 rf_1__label1xt0 1.0
Rw1 rf_2 rf_2__label2xt0 3.0
Rw2 vss vss__label3xn0 0.1
Rw3 vss__label3xn0 vss__label3xt1 0.2
Rw4 vss__label3xn0 vss__label3xt2 0.3
Rw5 vss__label3xn0 vss__label3xt3 0.5
Rw6 vss__label3xn0 vss__label3xt4 1.0
Rfloat0 net_1_2_3 0 1e15
X0 tail1 rf_1__label1xt0 vss__label3xt1 vss sg13_lv_nmos w=2u l=0.13u
X1 vss__label3xt1 rf_1__label1xt0 tail1 vss sg13_lv_nmos w=2u l=0.13u
X2 tail2 rf_2__label2xt0 vss__label3xt2 vss sg13_lv_nmos w=2u l=0.13u
X3 vss__label3xt2 rf_2__label2xt0 tail2 vss sg13_lv_nmos w=2u l=0.13u
X4 drain_a xreplica_gate_a vss__label3xt3 vss sg13_lv_nmos w=2u l=0.13u
X5 drain_b xreplica_gate_b vss__label3xt4 vss sg13_lv_nmos w=2u l=0.13u
X6 vss xreplica_gate_a vss vss sg13_lv_nmos w=2u l=0.13u
XC0 rf_1 vss cap_cmim w=7u l=7u
XR0 rf_2 vrf vss rppd w=10u l=1.655u b=0
.ends taps
