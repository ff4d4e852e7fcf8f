v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: iref to 28 uA PMOS units, 7 + code units into the tail/12 mirror diode} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} 260 0 0 0 {name=p2 lab=iref}
C {ipin.sym} 520 0 0 0 {name=p3 lab=code4}
C {ipin.sym} 780 0 0 0 {name=p4 lab=code3}
C {ipin.sym} 1040 0 0 0 {name=p5 lab=code2}
C {ipin.sym} 1300 0 0 0 {name=p6 lab=code1}
C {ipin.sym} 1560 0 0 0 {name=p7 lab=code0}
C {iopin.sym} 1820 0 0 0 {name=p8 lab=vbias}
C {iopin.sym} 2080 0 0 0 {name=p9 lab=vpref}
C {iopin.sym} 2340 0 0 0 {name=p10 lab=vss}
T {iref input, 20 uA to 28 uA} -60 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=iref}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=vss}
T {iref diode, 5 units for the 7/5 ratio} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MREF l=1u w=112u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 0 {name=l31 lab=vpref}
C {lab_pin.sym} 240 200 0 0 {name=l32 lab=iref}
C {lab_pin.sym} 280 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=vss}
T {iref copy, 8 x 7 units for the vpref diode} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPREF l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l59 lab=vpref}
C {lab_pin.sym} 500 200 0 0 {name=l60 lab=vpref}
C {lab_pin.sym} 540 230 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 540 200 0 0 {name=l62 lab=vdd}
T {vpref diode, 8 units at 8 x the unit current: code steps kick vpref through the unit drains, and the higher gm brings it back within a strobe} 560 240 0 0 0.15 0.15 {}
T {fixed units, always on} -60 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MFIX l=1u w=112u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l63 lab=vbias}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=vpref}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l66 lab=vdd}
T {7 units, long and wide to stay saturated at vbias 0.85 V} 40 440 0 0 0.15 0.15 {}
T {code bit 0: 1 unit} -60 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MU0 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l91 lab=unit_bit0}
C {lab_pin.sym} -20 600 0 0 {name=l92 lab=vpref}
C {lab_pin.sym} 20 630 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l94 lab=vdd}
T {bit 0, 1 unit} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MON0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l95 lab=vbias}
C {lab_pin.sym} 240 600 0 0 {name=l96 lab=code0_n}
C {lab_pin.sym} 280 630 0 0 {name=l97 lab=unit_bit0}
C {lab_pin.sym} 280 600 0 0 {name=l98 lab=vdd}
T {steer to vbias, 1 um a unit} 300 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MDUMP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l100 lab=code0_buf}
C {lab_pin.sym} 540 630 0 0 {name=l101 lab=unit_bit0}
C {lab_pin.sym} 540 600 0 0 {name=l102 lab=vdd}
T {dump, drain stays near vbias} 560 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MI0AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l103 lab=code0_n}
C {lab_pin.sym} 760 600 0 0 {name=l104 lab=code0}
C {lab_pin.sym} 800 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 800 600 0 0 {name=l106 lab=vss}
T {driver} 820 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MI0AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l107 lab=code0_n}
C {lab_pin.sym} 1020 600 0 0 {name=l108 lab=code0}
C {lab_pin.sym} 1060 630 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1060 600 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MI0BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l111 lab=code0_buf}
C {lab_pin.sym} 1280 600 0 0 {name=l112 lab=code0_n}
C {lab_pin.sym} 1320 630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=MI0BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l115 lab=code0_buf}
C {lab_pin.sym} 1540 600 0 0 {name=l116 lab=code0_n}
C {lab_pin.sym} 1580 630 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=vdd}
T {code bit 1: 2 units} -60 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MU1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l119 lab=unit_bit1}
C {lab_pin.sym} -20 800 0 0 {name=l120 lab=vpref}
C {lab_pin.sym} 20 830 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l122 lab=vdd}
T {bit 1, 2 units} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MON1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l127 lab=vbias}
C {lab_pin.sym} 240 800 0 0 {name=l128 lab=code1_n}
C {lab_pin.sym} 280 830 0 0 {name=l129 lab=unit_bit1}
C {lab_pin.sym} 280 800 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MDUMP1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 500 800 0 0 {name=l132 lab=code1_buf}
C {lab_pin.sym} 540 830 0 0 {name=l133 lab=unit_bit1}
C {lab_pin.sym} 540 800 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MI1AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l135 lab=code1_n}
C {lab_pin.sym} 760 800 0 0 {name=l136 lab=code1}
C {lab_pin.sym} 800 830 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MI1AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l139 lab=code1_n}
C {lab_pin.sym} 1020 800 0 0 {name=l140 lab=code1}
C {lab_pin.sym} 1060 830 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1060 800 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MI1BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l143 lab=code1_buf}
C {lab_pin.sym} 1280 800 0 0 {name=l144 lab=code1_n}
C {lab_pin.sym} 1320 830 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1320 800 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MI1BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 0 {name=l147 lab=code1_buf}
C {lab_pin.sym} 1540 800 0 0 {name=l148 lab=code1_n}
C {lab_pin.sym} 1580 830 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l150 lab=vdd}
T {code bit 2: 4 units} -60 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MU2 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l151 lab=unit_bit2}
C {lab_pin.sym} -20 1000 0 0 {name=l152 lab=vpref}
C {lab_pin.sym} 20 1030 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l154 lab=vdd}
T {bit 2, 4 units} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MON2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l167 lab=vbias}
C {lab_pin.sym} 240 1000 0 0 {name=l168 lab=code2_n}
C {lab_pin.sym} 280 1030 0 0 {name=l169 lab=unit_bit2}
C {lab_pin.sym} 280 1000 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MDUMP2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 500 1000 0 0 {name=l172 lab=code2_buf}
C {lab_pin.sym} 540 1030 0 0 {name=l173 lab=unit_bit2}
C {lab_pin.sym} 540 1000 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MI2AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l175 lab=code2_n}
C {lab_pin.sym} 760 1000 0 0 {name=l176 lab=code2}
C {lab_pin.sym} 800 1030 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 800 1000 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MI2AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l179 lab=code2_n}
C {lab_pin.sym} 1020 1000 0 0 {name=l180 lab=code2}
C {lab_pin.sym} 1060 1030 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1060 1000 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MI2BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l183 lab=code2_buf}
C {lab_pin.sym} 1280 1000 0 0 {name=l184 lab=code2_n}
C {lab_pin.sym} 1320 1030 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1000 0 0 {name=MI2BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 970 0 0 {name=l187 lab=code2_buf}
C {lab_pin.sym} 1540 1000 0 0 {name=l188 lab=code2_n}
C {lab_pin.sym} 1580 1030 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l190 lab=vdd}
T {code bit 3: 8 units} -60 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MU3 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l191 lab=unit_bit3}
C {lab_pin.sym} -20 1200 0 0 {name=l192 lab=vpref}
C {lab_pin.sym} 20 1230 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l194 lab=vdd}
T {bit 3, 8 units} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MON3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l223 lab=vbias}
C {lab_pin.sym} 240 1200 0 0 {name=l224 lab=code3_n}
C {lab_pin.sym} 280 1230 0 0 {name=l225 lab=unit_bit3}
C {lab_pin.sym} 280 1200 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MDUMP3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 500 1200 0 0 {name=l228 lab=code3_buf}
C {lab_pin.sym} 540 1230 0 0 {name=l229 lab=unit_bit3}
C {lab_pin.sym} 540 1200 0 0 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MI3AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l231 lab=code3_n}
C {lab_pin.sym} 760 1200 0 0 {name=l232 lab=code3}
C {lab_pin.sym} 800 1230 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 800 1200 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MI3AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l235 lab=code3_n}
C {lab_pin.sym} 1020 1200 0 0 {name=l236 lab=code3}
C {lab_pin.sym} 1060 1230 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1060 1200 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MI3BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l239 lab=code3_buf}
C {lab_pin.sym} 1280 1200 0 0 {name=l240 lab=code3_n}
C {lab_pin.sym} 1320 1230 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=MI3BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l243 lab=code3_buf}
C {lab_pin.sym} 1540 1200 0 0 {name=l244 lab=code3_n}
C {lab_pin.sym} 1580 1230 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l246 lab=vdd}
T {code bit 4: 16 units} -60 1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MU4 l=1u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l247 lab=unit_bit4}
C {lab_pin.sym} -20 1400 0 0 {name=l248 lab=vpref}
C {lab_pin.sym} 20 1430 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l250 lab=vdd}
T {bit 4, 16 units} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=MON4 l=0.13u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l311 lab=vbias}
C {lab_pin.sym} 240 1400 0 0 {name=l312 lab=code4_n}
C {lab_pin.sym} 280 1430 0 0 {name=l313 lab=unit_bit4}
C {lab_pin.sym} 280 1400 0 0 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MDUMP4 l=0.13u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 500 1400 0 0 {name=l316 lab=code4_buf}
C {lab_pin.sym} 540 1430 0 0 {name=l317 lab=unit_bit4}
C {lab_pin.sym} 540 1400 0 0 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MI4AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l319 lab=code4_n}
C {lab_pin.sym} 760 1400 0 0 {name=l320 lab=code4}
C {lab_pin.sym} 800 1430 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 800 1400 0 0 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1400 0 0 {name=MI4AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l323 lab=code4_n}
C {lab_pin.sym} 1020 1400 0 0 {name=l324 lab=code4}
C {lab_pin.sym} 1060 1430 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 1060 1400 0 0 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MI4BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l327 lab=code4_buf}
C {lab_pin.sym} 1280 1400 0 0 {name=l328 lab=code4_n}
C {lab_pin.sym} 1320 1430 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1400 0 0 {name=MI4BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l331 lab=code4_buf}
C {lab_pin.sym} 1540 1400 0 0 {name=l332 lab=code4_n}
C {lab_pin.sym} 1580 1430 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 1580 1400 0 0 {name=l334 lab=vdd}
T {mirror diode} -60 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MDIODE l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l335 lab=vbias}
C {lab_pin.sym} -20 1600 0 0 {name=l336 lab=vbias}
C {lab_pin.sym} 20 1630 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l338 lab=vss}
T {tail/12, 2 um fingers like the tail, typical code 11} 40 1640 0 0 0.15 0.15 {}
