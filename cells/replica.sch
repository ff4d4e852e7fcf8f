v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica: pair of 25 um a side, 4% over an eighth of the tail so that the tail gm with the LO on lands on 8 k / R_s; I_s = 1.86 units (60 uA at tt) across R_s, k I_s = 12 I_s, trim in 7 uA steps} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} 260 0 0 0 {name=p2 lab=vbias}
C {ipin.sym} 520 0 0 0 {name=p3 lab=vpref}
C {ipin.sym} 780 0 0 0 {name=p4 lab=vcas}
C {ipin.sym} 1040 0 0 0 {name=p5 lab=step_on}
C {ipin.sym} 1300 0 0 0 {name=p6 lab=chop}
C {ipin.sym} 1560 0 0 0 {name=p7 lab=trim4}
C {ipin.sym} 1820 0 0 0 {name=p8 lab=trim3}
C {ipin.sym} 2080 0 0 0 {name=p9 lab=trim2}
C {ipin.sym} 2340 0 0 0 {name=p10 lab=trim1}
C {ipin.sym} 0 200 0 0 {name=p11 lab=trim0}
C {iopin.sym} 260 200 0 0 {name=p12 lab=sense_p}
C {iopin.sym} 520 200 0 0 {name=p13 lab=sense_n}
C {iopin.sym} 780 200 0 0 {name=p14 lab=vss}
T {pair, 4 instances a side} -60 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MA0 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=drain_a}
C {lab_pin.sym} -20 400 0 0 {name=l16 lab=gate_a}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=vss}
T {6.24 um, one of 4 for side a} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MB0 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 0 {name=l19 lab=drain_b}
C {lab_pin.sym} 240 400 0 0 {name=l20 lab=gate_b}
C {lab_pin.sym} 280 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=vss}
T {6.24 um, one of 4 for side b} 300 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MA1 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l23 lab=drain_a}
C {lab_pin.sym} 500 400 0 0 {name=l24 lab=gate_a}
C {lab_pin.sym} 540 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 540 400 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MB1 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l27 lab=drain_b}
C {lab_pin.sym} 760 400 0 0 {name=l28 lab=gate_b}
C {lab_pin.sym} 800 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 800 400 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MA2 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 0 {name=l31 lab=drain_a}
C {lab_pin.sym} 1020 400 0 0 {name=l32 lab=gate_a}
C {lab_pin.sym} 1060 430 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1060 400 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MB2 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l35 lab=drain_b}
C {lab_pin.sym} 1280 400 0 0 {name=l36 lab=gate_b}
C {lab_pin.sym} 1320 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MA3 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=l39 lab=drain_a}
C {lab_pin.sym} 1540 400 0 0 {name=l40 lab=gate_a}
C {lab_pin.sym} 1580 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MB3 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l43 lab=drain_b}
C {lab_pin.sym} 1800 400 0 0 {name=l44 lab=gate_b}
C {lab_pin.sym} 1840 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1840 400 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MCA l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l47 lab=sense_p}
C {lab_pin.sym} 2060 400 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 2100 430 0 0 {name=l49 lab=drain_a}
C {lab_pin.sym} 2100 400 0 0 {name=l50 lab=vss}
T {cascode, 4x the side so the two drains stay close, vcas 0.975 vdd} 2120 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 400 0 0 {name=MCB l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 370 0 0 {name=l51 lab=sense_n}
C {lab_pin.sym} 2320 400 0 0 {name=l52 lab=vcas}
C {lab_pin.sym} 2360 430 0 0 {name=l53 lab=drain_b}
C {lab_pin.sym} 2360 400 0 0 {name=l54 lab=vss}
T {cascode} 2380 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RLA w=6u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l56 lab=sense_p}
T {R_L, 33 um2 for matching} 30 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 600 0 0 {name=RLB w=6u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 260 630 0 0 {name=l58 lab=sense_n}
T {R_L} 290 640 0 0 0.15 0.15 {}
T {step resistor, centre on vbias} -60 690 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RSA w=2u l=6.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l63 lab=gate_a}
C {lab_pin.sym} 0 830 0 0 {name=l64 lab=vbias}
T {R_s/2 sets gm_tail = 8 k / R_s, sized for +0.5 dB calibrated gain at tt} 30 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 800 0 0 {name=RSB w=2u l=6.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 770 0 0 {name=l65 lab=vbias}
C {lab_pin.sym} 260 830 0 0 {name=l66 lab=gate_b}
T {R_s/2} 290 840 0 0 0.15 0.15 {}
T {PMOS copies from vpref} -60 890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPUSH l=1u w=29.75u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l67 lab=push}
C {lab_pin.sym} -20 1000 0 0 {name=l68 lab=vpref}
C {lab_pin.sym} 20 1030 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l70 lab=vdd}
T {I_s push, 1.86 units: I_s R_s = 99.9 mV at tt} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MFEED l=1u w=29.75u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 0 {name=l75 lab=nref}
C {lab_pin.sym} 240 1000 0 0 {name=l76 lab=vpref}
C {lab_pin.sym} 280 1030 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l78 lab=vdd}
T {feeds the NMOS mirror, equal to MPUSH} 300 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MPA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l83 lab=gate_a}
C {lab_pin.sym} 500 1000 0 0 {name=l84 lab=push_a_n}
C {lab_pin.sym} 540 1030 0 0 {name=l85 lab=push}
C {lab_pin.sym} 540 1000 0 0 {name=l86 lab=vdd}
T {push to side a} 560 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1000 0 0 {name=MPB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l87 lab=gate_b}
C {lab_pin.sym} 760 1000 0 0 {name=l88 lab=push_b_n}
C {lab_pin.sym} 800 1030 0 0 {name=l89 lab=push}
C {lab_pin.sym} 800 1000 0 0 {name=l90 lab=vdd}
T {push to side b} 820 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MPC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 0 {name=l91 lab=vbias}
C {lab_pin.sym} 1020 1000 0 0 {name=l92 lab=on_buf}
C {lab_pin.sym} 1060 1030 0 0 {name=l93 lab=push}
C {lab_pin.sym} 1060 1000 0 0 {name=l94 lab=vdd}
T {push to the centre, step off} 1080 1040 0 0 0.15 0.15 {}
T {NMOS mirror} -60 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNREF l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l95 lab=nref}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=nref}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l98 lab=vss}
T {NMOS diode, 2 units} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1200 0 0 {name=MPULL l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l103 lab=pull}
C {lab_pin.sym} 240 1200 0 0 {name=l104 lab=nref}
C {lab_pin.sym} 280 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l106 lab=vss}
T {I_s pull, 2 units} 300 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MLA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l111 lab=gate_a}
C {lab_pin.sym} 500 1200 0 0 {name=l112 lab=steer_1}
C {lab_pin.sym} 540 1230 0 0 {name=l113 lab=pull}
C {lab_pin.sym} 540 1200 0 0 {name=l114 lab=vss}
T {pull from side a} 560 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MLB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l115 lab=gate_b}
C {lab_pin.sym} 760 1200 0 0 {name=l116 lab=steer_0}
C {lab_pin.sym} 800 1230 0 0 {name=l117 lab=pull}
C {lab_pin.sym} 800 1200 0 0 {name=l118 lab=vss}
T {pull from side b} 820 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MLC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l119 lab=vbias}
C {lab_pin.sym} 1020 1200 0 0 {name=l120 lab=on_n}
C {lab_pin.sym} 1060 1230 0 0 {name=l121 lab=pull}
C {lab_pin.sym} 1060 1200 0 0 {name=l122 lab=vss}
T {pull from the centre, step off} 1080 1240 0 0 0.15 0.15 {}
T {k I_s, 24 units} -60 1290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MK l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l123 lab=steer}
C {lab_pin.sym} -20 1400 0 0 {name=l124 lab=nref}
C {lab_pin.sym} 20 1430 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MKP l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 0 {name=l219 lab=sense_p}
C {lab_pin.sym} 240 1400 0 0 {name=l220 lab=steer_1}
C {lab_pin.sym} 280 1430 0 0 {name=l221 lab=steer}
C {lab_pin.sym} 280 1400 0 0 {name=l222 lab=vss}
T {k I_s from sense_p, chop 1} 300 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=MKN l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l223 lab=sense_n}
C {lab_pin.sym} 500 1400 0 0 {name=l224 lab=steer_0}
C {lab_pin.sym} 540 1430 0 0 {name=l225 lab=steer}
C {lab_pin.sym} 540 1400 0 0 {name=l226 lab=vss}
T {k I_s from sense_n, chop 0} 560 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=MKD l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 760 1400 0 0 {name=l228 lab=on_n}
C {lab_pin.sym} 800 1430 0 0 {name=l229 lab=steer}
C {lab_pin.sym} 800 1400 0 0 {name=l230 lab=vss}
T {k I_s dump, step off} 820 1440 0 0 0.15 0.15 {}
T {trim, 7 uA steps} -60 1490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MT0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l231 lab=trim_sink0}
C {lab_pin.sym} -20 1600 0 0 {name=l232 lab=nref}
C {lab_pin.sym} 20 1630 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l234 lab=vss}
T {bit 0, 1 quarter unit, 7 uA} 40 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MTP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l235 lab=sense_p}
C {lab_pin.sym} 240 1600 0 0 {name=l236 lab=trim0_p}
C {lab_pin.sym} 280 1630 0 0 {name=l237 lab=trim_sink0}
C {lab_pin.sym} 280 1600 0 0 {name=l238 lab=vss}
T {positive T sinks from sense_p} 300 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MTN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l239 lab=sense_n}
C {lab_pin.sym} 500 1600 0 0 {name=l240 lab=trim0_m}
C {lab_pin.sym} 540 1630 0 0 {name=l241 lab=trim_sink0}
C {lab_pin.sym} 540 1600 0 0 {name=l242 lab=vss}
T {negative T sinks from sense_n} 560 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MTD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 760 1600 0 0 {name=l244 lab=trim0_n}
C {lab_pin.sym} 800 1630 0 0 {name=l245 lab=trim_sink0}
C {lab_pin.sym} 800 1600 0 0 {name=l246 lab=vss}
T {dump when the bit is off} 820 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1600 0 0 {name=MT1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 0 {name=l247 lab=trim_sink1}
C {lab_pin.sym} 1020 1600 0 0 {name=l248 lab=nref}
C {lab_pin.sym} 1060 1630 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1060 1600 0 0 {name=l250 lab=vss}
T {bit 1, 2 quarter units, 14 uA} 1080 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 0 {name=l255 lab=sense_p}
C {lab_pin.sym} 1280 1600 0 0 {name=l256 lab=trim1_p}
C {lab_pin.sym} 1320 1630 0 0 {name=l257 lab=trim_sink1}
C {lab_pin.sym} 1320 1600 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=MTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l259 lab=sense_n}
C {lab_pin.sym} 1540 1600 0 0 {name=l260 lab=trim1_m}
C {lab_pin.sym} 1580 1630 0 0 {name=l261 lab=trim_sink1}
C {lab_pin.sym} 1580 1600 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1600 0 0 {name=MTD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1800 1600 0 0 {name=l264 lab=trim1_n}
C {lab_pin.sym} 1840 1630 0 0 {name=l265 lab=trim_sink1}
C {lab_pin.sym} 1840 1600 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1600 0 0 {name=MT2 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l267 lab=trim_sink2}
C {lab_pin.sym} 2060 1600 0 0 {name=l268 lab=nref}
C {lab_pin.sym} 2100 1630 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 2100 1600 0 0 {name=l270 lab=vss}
T {bit 2, 4 quarter units, 28 uA} 2120 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1600 0 0 {name=MTP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1570 0 0 {name=l283 lab=sense_p}
C {lab_pin.sym} 2320 1600 0 0 {name=l284 lab=trim2_p}
C {lab_pin.sym} 2360 1630 0 0 {name=l285 lab=trim_sink2}
C {lab_pin.sym} 2360 1600 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MTN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l287 lab=sense_n}
C {lab_pin.sym} -20 1800 0 0 {name=l288 lab=trim2_m}
C {lab_pin.sym} 20 1830 0 0 {name=l289 lab=trim_sink2}
C {lab_pin.sym} 20 1800 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MTD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 240 1800 0 0 {name=l292 lab=trim2_n}
C {lab_pin.sym} 280 1830 0 0 {name=l293 lab=trim_sink2}
C {lab_pin.sym} 280 1800 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MT3 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l295 lab=trim_sink3}
C {lab_pin.sym} 500 1800 0 0 {name=l296 lab=nref}
C {lab_pin.sym} 540 1830 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 540 1800 0 0 {name=l298 lab=vss}
T {bit 3, 8 quarter units, 56 uA} 560 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MTP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l327 lab=sense_p}
C {lab_pin.sym} 760 1800 0 0 {name=l328 lab=trim3_p}
C {lab_pin.sym} 800 1830 0 0 {name=l329 lab=trim_sink3}
C {lab_pin.sym} 800 1800 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MTN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l331 lab=sense_n}
C {lab_pin.sym} 1020 1800 0 0 {name=l332 lab=trim3_m}
C {lab_pin.sym} 1060 1830 0 0 {name=l333 lab=trim_sink3}
C {lab_pin.sym} 1060 1800 0 0 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MTD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1280 1800 0 0 {name=l336 lab=trim3_n}
C {lab_pin.sym} 1320 1830 0 0 {name=l337 lab=trim_sink3}
C {lab_pin.sym} 1320 1800 0 0 {name=l338 lab=vss}
T {control drivers} -60 1890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MIONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l339 lab=on_n}
C {lab_pin.sym} -20 2000 0 0 {name=l340 lab=step_on}
C {lab_pin.sym} 20 2030 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l342 lab=vss}
T {driver} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=MIONP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 0 {name=l343 lab=on_n}
C {lab_pin.sym} 240 2000 0 0 {name=l344 lab=step_on}
C {lab_pin.sym} 280 2030 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 280 2000 0 0 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=MIONBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 0 {name=l347 lab=on_buf}
C {lab_pin.sym} 500 2000 0 0 {name=l348 lab=on_n}
C {lab_pin.sym} 540 2030 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 540 2000 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2000 0 0 {name=MIONBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l351 lab=on_buf}
C {lab_pin.sym} 760 2000 0 0 {name=l352 lab=on_n}
C {lab_pin.sym} 800 2030 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 800 2000 0 0 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2000 0 0 {name=MICHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 0 {name=l355 lab=chop_n}
C {lab_pin.sym} 1020 2000 0 0 {name=l356 lab=chop}
C {lab_pin.sym} 1060 2030 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 1060 2000 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MICHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 0 {name=l359 lab=chop_n}
C {lab_pin.sym} 1280 2000 0 0 {name=l360 lab=chop}
C {lab_pin.sym} 1320 2030 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 1320 2000 0 0 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2000 0 0 {name=MICHBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 0 {name=l363 lab=chop_buf}
C {lab_pin.sym} 1540 2000 0 0 {name=l364 lab=chop_n}
C {lab_pin.sym} 1580 2030 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2000 0 0 {name=MICHBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 0 {name=l367 lab=chop_buf}
C {lab_pin.sym} 1800 2000 0 0 {name=l368 lab=chop_n}
C {lab_pin.sym} 1840 2030 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1840 2000 0 0 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2000 0 0 {name=MGPANA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l371 lab=push_a_n}
C {lab_pin.sym} 2060 2000 0 0 {name=l372 lab=on_buf}
C {lab_pin.sym} 2100 2030 0 0 {name=l373 lab=mgpa_stack}
C {lab_pin.sym} 2100 2000 0 0 {name=l374 lab=vss}
T {push to a when on and chop 0} 2120 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2000 0 0 {name=MGPANB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1970 0 0 {name=l375 lab=mgpa_stack}
C {lab_pin.sym} 2320 2000 0 0 {name=l376 lab=chop_n}
C {lab_pin.sym} 2360 2030 0 0 {name=l377 lab=vss}
C {lab_pin.sym} 2360 2000 0 0 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MGPAPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l379 lab=push_a_n}
C {lab_pin.sym} -20 2200 0 0 {name=l380 lab=on_buf}
C {lab_pin.sym} 20 2230 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2200 0 0 {name=MGPAPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 0 {name=l383 lab=push_a_n}
C {lab_pin.sym} 240 2200 0 0 {name=l384 lab=chop_n}
C {lab_pin.sym} 280 2230 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 280 2200 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2200 0 0 {name=MGPBNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 0 {name=l387 lab=push_b_n}
C {lab_pin.sym} 500 2200 0 0 {name=l388 lab=on_buf}
C {lab_pin.sym} 540 2230 0 0 {name=l389 lab=mgpb_stack}
C {lab_pin.sym} 540 2200 0 0 {name=l390 lab=vss}
T {push to b when on and chop 1} 560 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2200 0 0 {name=MGPBNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l391 lab=mgpb_stack}
C {lab_pin.sym} 760 2200 0 0 {name=l392 lab=chop_buf}
C {lab_pin.sym} 800 2230 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 800 2200 0 0 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2200 0 0 {name=MGPBPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 0 {name=l395 lab=push_b_n}
C {lab_pin.sym} 1020 2200 0 0 {name=l396 lab=on_buf}
C {lab_pin.sym} 1060 2230 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 1060 2200 0 0 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2200 0 0 {name=MGPBPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 0 {name=l399 lab=push_b_n}
C {lab_pin.sym} 1280 2200 0 0 {name=l400 lab=chop_buf}
C {lab_pin.sym} 1320 2230 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 1320 2200 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2200 0 0 {name=MGS0NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2170 0 0 {name=l403 lab=steer_0}
C {lab_pin.sym} 1540 2200 0 0 {name=l404 lab=on_n}
C {lab_pin.sym} 1580 2230 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 1580 2200 0 0 {name=l406 lab=vss}
T {on and chop 0} 1600 2240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2200 0 0 {name=MGS0NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 0 {name=l407 lab=steer_0}
C {lab_pin.sym} 1800 2200 0 0 {name=l408 lab=chop_buf}
C {lab_pin.sym} 1840 2230 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 1840 2200 0 0 {name=l410 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2200 0 0 {name=MGS0PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 0 {name=l411 lab=mgs0_stack}
C {lab_pin.sym} 2060 2200 0 0 {name=l412 lab=on_n}
C {lab_pin.sym} 2100 2230 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 2100 2200 0 0 {name=l414 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2200 0 0 {name=MGS0PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2170 0 0 {name=l415 lab=steer_0}
C {lab_pin.sym} 2320 2200 0 0 {name=l416 lab=chop_buf}
C {lab_pin.sym} 2360 2230 0 0 {name=l417 lab=mgs0_stack}
C {lab_pin.sym} 2360 2200 0 0 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MGS1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l419 lab=steer_1}
C {lab_pin.sym} -20 2400 0 0 {name=l420 lab=on_n}
C {lab_pin.sym} 20 2430 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l422 lab=vss}
T {on and chop 1} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MGS1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 0 {name=l423 lab=steer_1}
C {lab_pin.sym} 240 2400 0 0 {name=l424 lab=chop_n}
C {lab_pin.sym} 280 2430 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l426 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MGS1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l427 lab=mgs1_stack}
C {lab_pin.sym} 500 2400 0 0 {name=l428 lab=on_n}
C {lab_pin.sym} 540 2430 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 540 2400 0 0 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2400 0 0 {name=MGS1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l431 lab=steer_1}
C {lab_pin.sym} 760 2400 0 0 {name=l432 lab=chop_n}
C {lab_pin.sym} 800 2430 0 0 {name=l433 lab=mgs1_stack}
C {lab_pin.sym} 800 2400 0 0 {name=l434 lab=vdd}
T {trim drivers} -60 2490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MISGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l435 lab=sign_n}
C {lab_pin.sym} -20 2600 0 0 {name=l436 lab=trim4}
C {lab_pin.sym} 20 2630 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l438 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2600 0 0 {name=MISGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l439 lab=sign_n}
C {lab_pin.sym} 240 2600 0 0 {name=l440 lab=trim4}
C {lab_pin.sym} 280 2630 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 280 2600 0 0 {name=l442 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=MISGBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l443 lab=sign_buf}
C {lab_pin.sym} 500 2600 0 0 {name=l444 lab=sign_n}
C {lab_pin.sym} 540 2630 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 540 2600 0 0 {name=l446 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=MISGBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l447 lab=sign_buf}
C {lab_pin.sym} 760 2600 0 0 {name=l448 lab=sign_n}
C {lab_pin.sym} 800 2630 0 0 {name=l449 lab=vdd}
C {lab_pin.sym} 800 2600 0 0 {name=l450 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MIT0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l451 lab=trim0_n}
C {lab_pin.sym} 1020 2600 0 0 {name=l452 lab=trim0}
C {lab_pin.sym} 1060 2630 0 0 {name=l453 lab=vss}
C {lab_pin.sym} 1060 2600 0 0 {name=l454 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=MIT0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l455 lab=trim0_n}
C {lab_pin.sym} 1280 2600 0 0 {name=l456 lab=trim0}
C {lab_pin.sym} 1320 2630 0 0 {name=l457 lab=vdd}
C {lab_pin.sym} 1320 2600 0 0 {name=l458 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=MGTP0NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 0 {name=l459 lab=trim0_p}
C {lab_pin.sym} 1540 2600 0 0 {name=l460 lab=trim0_n}
C {lab_pin.sym} 1580 2630 0 0 {name=l461 lab=vss}
C {lab_pin.sym} 1580 2600 0 0 {name=l462 lab=vss}
T {bit on, T positive} 1600 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2600 0 0 {name=MGTP0NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2570 0 0 {name=l463 lab=trim0_p}
C {lab_pin.sym} 1800 2600 0 0 {name=l464 lab=sign_buf}
C {lab_pin.sym} 1840 2630 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 1840 2600 0 0 {name=l466 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2600 0 0 {name=MGTP0PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 0 {name=l467 lab=mgtp0_stack}
C {lab_pin.sym} 2060 2600 0 0 {name=l468 lab=trim0_n}
C {lab_pin.sym} 2100 2630 0 0 {name=l469 lab=vdd}
C {lab_pin.sym} 2100 2600 0 0 {name=l470 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2600 0 0 {name=MGTP0PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2570 0 0 {name=l471 lab=trim0_p}
C {lab_pin.sym} 2320 2600 0 0 {name=l472 lab=sign_buf}
C {lab_pin.sym} 2360 2630 0 0 {name=l473 lab=mgtp0_stack}
C {lab_pin.sym} 2360 2600 0 0 {name=l474 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MGTM0NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l475 lab=trim0_m}
C {lab_pin.sym} -20 2800 0 0 {name=l476 lab=trim0_n}
C {lab_pin.sym} 20 2830 0 0 {name=l477 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l478 lab=vss}
T {bit on, T negative} 40 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2800 0 0 {name=MGTM0NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 0 {name=l479 lab=trim0_m}
C {lab_pin.sym} 240 2800 0 0 {name=l480 lab=sign_n}
C {lab_pin.sym} 280 2830 0 0 {name=l481 lab=vss}
C {lab_pin.sym} 280 2800 0 0 {name=l482 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2800 0 0 {name=MGTM0PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 0 {name=l483 lab=mgtm0_stack}
C {lab_pin.sym} 500 2800 0 0 {name=l484 lab=trim0_n}
C {lab_pin.sym} 540 2830 0 0 {name=l485 lab=vdd}
C {lab_pin.sym} 540 2800 0 0 {name=l486 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2800 0 0 {name=MGTM0PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 0 {name=l487 lab=trim0_m}
C {lab_pin.sym} 760 2800 0 0 {name=l488 lab=sign_n}
C {lab_pin.sym} 800 2830 0 0 {name=l489 lab=mgtm0_stack}
C {lab_pin.sym} 800 2800 0 0 {name=l490 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2800 0 0 {name=MIT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 0 {name=l491 lab=trim1_n}
C {lab_pin.sym} 1020 2800 0 0 {name=l492 lab=trim1}
C {lab_pin.sym} 1060 2830 0 0 {name=l493 lab=vss}
C {lab_pin.sym} 1060 2800 0 0 {name=l494 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2800 0 0 {name=MIT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 0 {name=l495 lab=trim1_n}
C {lab_pin.sym} 1280 2800 0 0 {name=l496 lab=trim1}
C {lab_pin.sym} 1320 2830 0 0 {name=l497 lab=vdd}
C {lab_pin.sym} 1320 2800 0 0 {name=l498 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2800 0 0 {name=MGTP1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2770 0 0 {name=l499 lab=trim1_p}
C {lab_pin.sym} 1540 2800 0 0 {name=l500 lab=trim1_n}
C {lab_pin.sym} 1580 2830 0 0 {name=l501 lab=vss}
C {lab_pin.sym} 1580 2800 0 0 {name=l502 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2800 0 0 {name=MGTP1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2770 0 0 {name=l503 lab=trim1_p}
C {lab_pin.sym} 1800 2800 0 0 {name=l504 lab=sign_buf}
C {lab_pin.sym} 1840 2830 0 0 {name=l505 lab=vss}
C {lab_pin.sym} 1840 2800 0 0 {name=l506 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2800 0 0 {name=MGTP1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2770 0 0 {name=l507 lab=mgtp1_stack}
C {lab_pin.sym} 2060 2800 0 0 {name=l508 lab=trim1_n}
C {lab_pin.sym} 2100 2830 0 0 {name=l509 lab=vdd}
C {lab_pin.sym} 2100 2800 0 0 {name=l510 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2800 0 0 {name=MGTP1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2770 0 0 {name=l511 lab=trim1_p}
C {lab_pin.sym} 2320 2800 0 0 {name=l512 lab=sign_buf}
C {lab_pin.sym} 2360 2830 0 0 {name=l513 lab=mgtp1_stack}
C {lab_pin.sym} 2360 2800 0 0 {name=l514 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MGTM1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l515 lab=trim1_m}
C {lab_pin.sym} -20 3000 0 0 {name=l516 lab=trim1_n}
C {lab_pin.sym} 20 3030 0 0 {name=l517 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l518 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3000 0 0 {name=MGTM1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2970 0 0 {name=l519 lab=trim1_m}
C {lab_pin.sym} 240 3000 0 0 {name=l520 lab=sign_n}
C {lab_pin.sym} 280 3030 0 0 {name=l521 lab=vss}
C {lab_pin.sym} 280 3000 0 0 {name=l522 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=MGTM1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 0 {name=l523 lab=mgtm1_stack}
C {lab_pin.sym} 500 3000 0 0 {name=l524 lab=trim1_n}
C {lab_pin.sym} 540 3030 0 0 {name=l525 lab=vdd}
C {lab_pin.sym} 540 3000 0 0 {name=l526 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3000 0 0 {name=MGTM1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2970 0 0 {name=l527 lab=trim1_m}
C {lab_pin.sym} 760 3000 0 0 {name=l528 lab=sign_n}
C {lab_pin.sym} 800 3030 0 0 {name=l529 lab=mgtm1_stack}
C {lab_pin.sym} 800 3000 0 0 {name=l530 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MIT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 0 {name=l531 lab=trim2_n}
C {lab_pin.sym} 1020 3000 0 0 {name=l532 lab=trim2}
C {lab_pin.sym} 1060 3030 0 0 {name=l533 lab=vss}
C {lab_pin.sym} 1060 3000 0 0 {name=l534 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3000 0 0 {name=MIT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2970 0 0 {name=l535 lab=trim2_n}
C {lab_pin.sym} 1280 3000 0 0 {name=l536 lab=trim2}
C {lab_pin.sym} 1320 3030 0 0 {name=l537 lab=vdd}
C {lab_pin.sym} 1320 3000 0 0 {name=l538 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3000 0 0 {name=MGTP2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2970 0 0 {name=l539 lab=trim2_p}
C {lab_pin.sym} 1540 3000 0 0 {name=l540 lab=trim2_n}
C {lab_pin.sym} 1580 3030 0 0 {name=l541 lab=vss}
C {lab_pin.sym} 1580 3000 0 0 {name=l542 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3000 0 0 {name=MGTP2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2970 0 0 {name=l543 lab=trim2_p}
C {lab_pin.sym} 1800 3000 0 0 {name=l544 lab=sign_buf}
C {lab_pin.sym} 1840 3030 0 0 {name=l545 lab=vss}
C {lab_pin.sym} 1840 3000 0 0 {name=l546 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3000 0 0 {name=MGTP2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 0 {name=l547 lab=mgtp2_stack}
C {lab_pin.sym} 2060 3000 0 0 {name=l548 lab=trim2_n}
C {lab_pin.sym} 2100 3030 0 0 {name=l549 lab=vdd}
C {lab_pin.sym} 2100 3000 0 0 {name=l550 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 3000 0 0 {name=MGTP2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 2970 0 0 {name=l551 lab=trim2_p}
C {lab_pin.sym} 2320 3000 0 0 {name=l552 lab=sign_buf}
C {lab_pin.sym} 2360 3030 0 0 {name=l553 lab=mgtp2_stack}
C {lab_pin.sym} 2360 3000 0 0 {name=l554 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MGTM2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l555 lab=trim2_m}
C {lab_pin.sym} -20 3200 0 0 {name=l556 lab=trim2_n}
C {lab_pin.sym} 20 3230 0 0 {name=l557 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l558 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3200 0 0 {name=MGTM2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3170 0 0 {name=l559 lab=trim2_m}
C {lab_pin.sym} 240 3200 0 0 {name=l560 lab=sign_n}
C {lab_pin.sym} 280 3230 0 0 {name=l561 lab=vss}
C {lab_pin.sym} 280 3200 0 0 {name=l562 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3200 0 0 {name=MGTM2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3170 0 0 {name=l563 lab=mgtm2_stack}
C {lab_pin.sym} 500 3200 0 0 {name=l564 lab=trim2_n}
C {lab_pin.sym} 540 3230 0 0 {name=l565 lab=vdd}
C {lab_pin.sym} 540 3200 0 0 {name=l566 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3200 0 0 {name=MGTM2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l567 lab=trim2_m}
C {lab_pin.sym} 760 3200 0 0 {name=l568 lab=sign_n}
C {lab_pin.sym} 800 3230 0 0 {name=l569 lab=mgtm2_stack}
C {lab_pin.sym} 800 3200 0 0 {name=l570 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3200 0 0 {name=MIT3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 0 {name=l571 lab=trim3_n}
C {lab_pin.sym} 1020 3200 0 0 {name=l572 lab=trim3}
C {lab_pin.sym} 1060 3230 0 0 {name=l573 lab=vss}
C {lab_pin.sym} 1060 3200 0 0 {name=l574 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3200 0 0 {name=MIT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3170 0 0 {name=l575 lab=trim3_n}
C {lab_pin.sym} 1280 3200 0 0 {name=l576 lab=trim3}
C {lab_pin.sym} 1320 3230 0 0 {name=l577 lab=vdd}
C {lab_pin.sym} 1320 3200 0 0 {name=l578 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3200 0 0 {name=MGTP3NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3170 0 0 {name=l579 lab=trim3_p}
C {lab_pin.sym} 1540 3200 0 0 {name=l580 lab=trim3_n}
C {lab_pin.sym} 1580 3230 0 0 {name=l581 lab=vss}
C {lab_pin.sym} 1580 3200 0 0 {name=l582 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 3200 0 0 {name=MGTP3NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 3170 0 0 {name=l583 lab=trim3_p}
C {lab_pin.sym} 1800 3200 0 0 {name=l584 lab=sign_buf}
C {lab_pin.sym} 1840 3230 0 0 {name=l585 lab=vss}
C {lab_pin.sym} 1840 3200 0 0 {name=l586 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 3200 0 0 {name=MGTP3PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 3170 0 0 {name=l587 lab=mgtp3_stack}
C {lab_pin.sym} 2060 3200 0 0 {name=l588 lab=trim3_n}
C {lab_pin.sym} 2100 3230 0 0 {name=l589 lab=vdd}
C {lab_pin.sym} 2100 3200 0 0 {name=l590 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 3200 0 0 {name=MGTP3PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 3170 0 0 {name=l591 lab=trim3_p}
C {lab_pin.sym} 2320 3200 0 0 {name=l592 lab=sign_buf}
C {lab_pin.sym} 2360 3230 0 0 {name=l593 lab=mgtp3_stack}
C {lab_pin.sym} 2360 3200 0 0 {name=l594 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MGTM3NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 0 {name=l595 lab=trim3_m}
C {lab_pin.sym} -20 3400 0 0 {name=l596 lab=trim3_n}
C {lab_pin.sym} 20 3430 0 0 {name=l597 lab=vss}
C {lab_pin.sym} 20 3400 0 0 {name=l598 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3400 0 0 {name=MGTM3NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3370 0 0 {name=l599 lab=trim3_m}
C {lab_pin.sym} 240 3400 0 0 {name=l600 lab=sign_n}
C {lab_pin.sym} 280 3430 0 0 {name=l601 lab=vss}
C {lab_pin.sym} 280 3400 0 0 {name=l602 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3400 0 0 {name=MGTM3PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 0 {name=l603 lab=mgtm3_stack}
C {lab_pin.sym} 500 3400 0 0 {name=l604 lab=trim3_n}
C {lab_pin.sym} 540 3430 0 0 {name=l605 lab=vdd}
C {lab_pin.sym} 540 3400 0 0 {name=l606 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3400 0 0 {name=MGTM3PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3370 0 0 {name=l607 lab=trim3_m}
C {lab_pin.sym} 760 3400 0 0 {name=l608 lab=sign_n}
C {lab_pin.sym} 800 3430 0 0 {name=l609 lab=mgtm3_stack}
C {lab_pin.sym} 800 3400 0 0 {name=l610 lab=vdd}
