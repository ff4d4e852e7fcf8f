* small flat core as Magic writes it, for tests/test_headroom.py
.subckt lawmix_core rf_1 rf_2 lo_1p lo_2p if_1p if_2p vdd vss
X0 xcell1_tail rf_1 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 vss rf_1 xcell1_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 xcell1_tail rf_1 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 if_1p lo_1p xcell1_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 vss rf_2 xcell2_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 xcell2_tail rf_2 vss vss sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 vss rf_2 xcell2_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 xcell1_tail rf_2 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 xreplica_drain_a rf_1 vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X9 xcell2_tail rf_2 vss vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X10 if_2p lo_2p xcell2_tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
* X11 xcell1_tail rf_1 vss vss sg13_lv_nmos w=2u l=0.13u
C0 xcell1_tail vss 1.52f
C1 rf_1 vss 3.1f
.ends
