v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_dac: iref to 28 uA PMOS units, 7 + code units into the tail mirror diode} -220 -320 0 0 0.4 0.4 {}
T {iref in, 20 uA to 28 uA} -220 270 0 0 0.3 0.3 {}
T {iref diode, 5 units for the 7/5 ratio} -200 515 0 0 0.2 0.2 {}
T {iref copy, 8 x 7 units for the vpref diode} 160 515 0 0 0.2 0.2 {}
T {vpref diode, 8 units at 8 x the unit current.
Code steps kick vpref through the
unit drains, and the higher gm brings
it back within a strobe.} -220 -50 0 0 0.2 0.2 {}
T {7 units, always on.
Long and wide to stay
saturated at vbias 0.85 V} 480 60 0 0 0.2 0.2 {}
T {28 uA units, binary weighted by code} 680 -170 0 0 0.3 0.3 {}
T {bit 0, 1 unit} 760 60 0 0 0.2 0.2 {}
T {bit 1, 2 units} 1240 60 0 0 0.2 0.2 {}
T {bit 2, 4 units} 1720 60 0 0 0.2 0.2 {}
T {bit 3, 8 units} 2200 60 0 0 0.2 0.2 {}
T {bit 4, 16 units} 2680 60 0 0 0.2 0.2 {}
T {switch pairs, 1 um a unit. The on switch steers the unit to vbias,
and the dump keeps its drain near vbias.} 680 340 0 0 0.2 0.2 {}
T {mirror diode at tail/12, 2 um fingers like the tail, typical code 11} 2840 515 0 0 0.2 0.2 {}
T {code drivers, code_n to the on switch, code_buf to the dump} 60 640 0 0 0.3 0.3 {}
N -20 420 -20 450 {lab=vss}
N -20 450 -20 500 {lab=vss}
N 220 420 220 450 {lab=vss}
N 220 450 220 500 {lab=vss}
N 20 420 60 420 {lab=iref}
N 60 420 180 420 {lab=iref}
N -20 390 -20 340 {lab=iref}
N -160 340 -20 340 {lab=iref}
N -20 340 60 340 {lab=iref}
N 60 340 60 420 {lab=iref}
N 220 0 220 -30 {lab=vdd}
N 220 -30 220 -100 {lab=vdd}
N 460 0 460 -30 {lab=vdd}
N 460 -30 460 -100 {lab=vdd}
N 420 0 420 -60 {lab=vpref}
N 740 0 740 -30 {lab=vdd}
N 740 -30 740 -100 {lab=vdd}
N 700 0 700 -60 {lab=vpref}
N 1220 0 1220 -30 {lab=vdd}
N 1220 -30 1220 -100 {lab=vdd}
N 1180 0 1180 -60 {lab=vpref}
N 1700 0 1700 -30 {lab=vdd}
N 1700 -30 1700 -100 {lab=vdd}
N 1660 0 1660 -60 {lab=vpref}
N 2180 0 2180 -30 {lab=vdd}
N 2180 -30 2180 -100 {lab=vdd}
N 2140 0 2140 -60 {lab=vpref}
N 2660 0 2660 -30 {lab=vdd}
N 2660 -30 2660 -100 {lab=vdd}
N 2620 0 2620 -60 {lab=vpref}
N 140 0 140 -60 {lab=vpref}
N 220 -100 460 -100 {lab=vdd}
N 460 -100 740 -100 {lab=vdd}
N 740 -100 1220 -100 {lab=vdd}
N 1220 -100 1700 -100 {lab=vdd}
N 1700 -100 2180 -100 {lab=vdd}
N 2180 -100 2660 -100 {lab=vdd}
N 2660 -100 3280 -100 {lab=vdd}
N 140 -60 420 -60 {lab=vpref}
N 420 -60 700 -60 {lab=vpref}
N 700 -60 1180 -60 {lab=vpref}
N 1180 -60 1660 -60 {lab=vpref}
N 1660 -60 2140 -60 {lab=vpref}
N 2140 -60 2620 -60 {lab=vpref}
N 220 30 220 60 {lab=vpref}
N 220 60 220 200 {lab=vpref}
N 220 200 220 390 {lab=vpref}
N 220 60 140 60 {lab=vpref}
N 140 60 140 0 {lab=vpref}
N 140 0 180 0 {lab=vpref}
N 220 200 120 200 {lab=vpref}
N 740 30 740 120 {lab=unit_bit0}
N 740 120 740 170 {lab=unit_bit0}
N 740 120 920 120 {lab=unit_bit0}
N 920 120 920 170 {lab=unit_bit0}
N 740 200 830 200 {lab=vdd}
N 830 200 920 200 {lab=vdd}
N 830 200 830 250 {lab=vdd}
N 920 230 920 270 {lab=vss}
N 740 230 740 320 {lab=vbias}
N 1220 30 1220 120 {lab=unit_bit1}
N 1220 120 1220 170 {lab=unit_bit1}
N 1220 120 1400 120 {lab=unit_bit1}
N 1400 120 1400 170 {lab=unit_bit1}
N 1220 200 1310 200 {lab=vdd}
N 1310 200 1400 200 {lab=vdd}
N 1310 200 1310 250 {lab=vdd}
N 1400 230 1400 270 {lab=vss}
N 1220 230 1220 320 {lab=vbias}
N 1700 30 1700 120 {lab=unit_bit2}
N 1700 120 1700 170 {lab=unit_bit2}
N 1700 120 1880 120 {lab=unit_bit2}
N 1880 120 1880 170 {lab=unit_bit2}
N 1700 200 1790 200 {lab=vdd}
N 1790 200 1880 200 {lab=vdd}
N 1790 200 1790 250 {lab=vdd}
N 1880 230 1880 270 {lab=vss}
N 1700 230 1700 320 {lab=vbias}
N 2180 30 2180 120 {lab=unit_bit3}
N 2180 120 2180 170 {lab=unit_bit3}
N 2180 120 2360 120 {lab=unit_bit3}
N 2360 120 2360 170 {lab=unit_bit3}
N 2180 200 2270 200 {lab=vdd}
N 2270 200 2360 200 {lab=vdd}
N 2270 200 2270 250 {lab=vdd}
N 2360 230 2360 270 {lab=vss}
N 2180 230 2180 320 {lab=vbias}
N 2660 30 2660 120 {lab=unit_bit4}
N 2660 120 2660 170 {lab=unit_bit4}
N 2660 120 2840 120 {lab=unit_bit4}
N 2840 120 2840 170 {lab=unit_bit4}
N 2660 200 2750 200 {lab=vdd}
N 2750 200 2840 200 {lab=vdd}
N 2750 200 2750 250 {lab=vdd}
N 2840 230 2840 270 {lab=vss}
N 2660 230 2660 320 {lab=vbias}
N 460 30 460 320 {lab=vbias}
N 460 320 740 320 {lab=vbias}
N 740 320 1220 320 {lab=vbias}
N 1220 320 1700 320 {lab=vbias}
N 1700 320 2180 320 {lab=vbias}
N 2180 320 2660 320 {lab=vbias}
N 2660 320 3120 320 {lab=vbias}
N 3120 320 3280 320 {lab=vbias}
N 3120 320 3120 360 {lab=vbias}
N 3120 360 3120 390 {lab=vbias}
N 3120 360 3040 360 {lab=vbias}
N 3040 360 3040 420 {lab=vbias}
N 3040 420 3080 420 {lab=vbias}
N 3120 420 3120 450 {lab=vss}
N 3120 450 3120 500 {lab=vss}
N -20 500 220 500 {lab=vss}
N 220 500 3120 500 {lab=vss}
N 3120 500 3280 500 {lab=vss}
N 220 800 220 770 {lab=vdd}
N 220 770 220 720 {lab=vdd}
N 220 940 220 970 {lab=vss}
N 220 970 220 1020 {lab=vss}
N 180 800 140 800 {lab=code0}
N 140 800 140 870 {lab=code0}
N 140 870 140 940 {lab=code0}
N 140 940 180 940 {lab=code0}
N 220 830 220 870 {lab=code0_n}
N 220 870 220 910 {lab=code0_n}
N 100 870 140 870 {lab=code0}
N 220 870 280 870 {lab=code0_n}
N 280 870 380 870 {lab=code0_n}
N 280 870 280 840 {lab=code0_n}
N 460 800 460 770 {lab=vdd}
N 460 770 460 720 {lab=vdd}
N 460 940 460 970 {lab=vss}
N 460 970 460 1020 {lab=vss}
N 420 800 380 800 {lab=code0_n}
N 380 800 380 870 {lab=code0_n}
N 380 870 380 940 {lab=code0_n}
N 380 940 420 940 {lab=code0_n}
N 460 830 460 870 {lab=code0_buf}
N 460 870 460 910 {lab=code0_buf}
N 460 870 500 870 {lab=code0_buf}
N 800 800 800 770 {lab=vdd}
N 800 770 800 720 {lab=vdd}
N 800 940 800 970 {lab=vss}
N 800 970 800 1020 {lab=vss}
N 760 800 720 800 {lab=code1}
N 720 800 720 870 {lab=code1}
N 720 870 720 940 {lab=code1}
N 720 940 760 940 {lab=code1}
N 800 830 800 870 {lab=code1_n}
N 800 870 800 910 {lab=code1_n}
N 680 870 720 870 {lab=code1}
N 800 870 860 870 {lab=code1_n}
N 860 870 960 870 {lab=code1_n}
N 860 870 860 840 {lab=code1_n}
N 1040 800 1040 770 {lab=vdd}
N 1040 770 1040 720 {lab=vdd}
N 1040 940 1040 970 {lab=vss}
N 1040 970 1040 1020 {lab=vss}
N 1000 800 960 800 {lab=code1_n}
N 960 800 960 870 {lab=code1_n}
N 960 870 960 940 {lab=code1_n}
N 960 940 1000 940 {lab=code1_n}
N 1040 830 1040 870 {lab=code1_buf}
N 1040 870 1040 910 {lab=code1_buf}
N 1040 870 1080 870 {lab=code1_buf}
N 1380 800 1380 770 {lab=vdd}
N 1380 770 1380 720 {lab=vdd}
N 1380 940 1380 970 {lab=vss}
N 1380 970 1380 1020 {lab=vss}
N 1340 800 1300 800 {lab=code2}
N 1300 800 1300 870 {lab=code2}
N 1300 870 1300 940 {lab=code2}
N 1300 940 1340 940 {lab=code2}
N 1380 830 1380 870 {lab=code2_n}
N 1380 870 1380 910 {lab=code2_n}
N 1260 870 1300 870 {lab=code2}
N 1380 870 1440 870 {lab=code2_n}
N 1440 870 1540 870 {lab=code2_n}
N 1440 870 1440 840 {lab=code2_n}
N 1620 800 1620 770 {lab=vdd}
N 1620 770 1620 720 {lab=vdd}
N 1620 940 1620 970 {lab=vss}
N 1620 970 1620 1020 {lab=vss}
N 1580 800 1540 800 {lab=code2_n}
N 1540 800 1540 870 {lab=code2_n}
N 1540 870 1540 940 {lab=code2_n}
N 1540 940 1580 940 {lab=code2_n}
N 1620 830 1620 870 {lab=code2_buf}
N 1620 870 1620 910 {lab=code2_buf}
N 1620 870 1660 870 {lab=code2_buf}
N 1960 800 1960 770 {lab=vdd}
N 1960 770 1960 720 {lab=vdd}
N 1960 940 1960 970 {lab=vss}
N 1960 970 1960 1020 {lab=vss}
N 1920 800 1880 800 {lab=code3}
N 1880 800 1880 870 {lab=code3}
N 1880 870 1880 940 {lab=code3}
N 1880 940 1920 940 {lab=code3}
N 1960 830 1960 870 {lab=code3_n}
N 1960 870 1960 910 {lab=code3_n}
N 1840 870 1880 870 {lab=code3}
N 1960 870 2020 870 {lab=code3_n}
N 2020 870 2120 870 {lab=code3_n}
N 2020 870 2020 840 {lab=code3_n}
N 2200 800 2200 770 {lab=vdd}
N 2200 770 2200 720 {lab=vdd}
N 2200 940 2200 970 {lab=vss}
N 2200 970 2200 1020 {lab=vss}
N 2160 800 2120 800 {lab=code3_n}
N 2120 800 2120 870 {lab=code3_n}
N 2120 870 2120 940 {lab=code3_n}
N 2120 940 2160 940 {lab=code3_n}
N 2200 830 2200 870 {lab=code3_buf}
N 2200 870 2200 910 {lab=code3_buf}
N 2200 870 2240 870 {lab=code3_buf}
N 2540 800 2540 770 {lab=vdd}
N 2540 770 2540 720 {lab=vdd}
N 2540 940 2540 970 {lab=vss}
N 2540 970 2540 1020 {lab=vss}
N 2500 800 2460 800 {lab=code4}
N 2460 800 2460 870 {lab=code4}
N 2460 870 2460 940 {lab=code4}
N 2460 940 2500 940 {lab=code4}
N 2540 830 2540 870 {lab=code4_n}
N 2540 870 2540 910 {lab=code4_n}
N 2420 870 2460 870 {lab=code4}
N 2540 870 2600 870 {lab=code4_n}
N 2600 870 2700 870 {lab=code4_n}
N 2600 870 2600 840 {lab=code4_n}
N 2780 800 2780 770 {lab=vdd}
N 2780 770 2780 720 {lab=vdd}
N 2780 940 2780 970 {lab=vss}
N 2780 970 2780 1020 {lab=vss}
N 2740 800 2700 800 {lab=code4_n}
N 2700 800 2700 870 {lab=code4_n}
N 2700 870 2700 940 {lab=code4_n}
N 2700 940 2740 940 {lab=code4_n}
N 2780 830 2780 870 {lab=code4_buf}
N 2780 870 2780 910 {lab=code4_buf}
N 2780 870 2820 870 {lab=code4_buf}
N 100 720 220 720 {lab=vdd}
N 220 720 460 720 {lab=vdd}
N 460 720 800 720 {lab=vdd}
N 800 720 1040 720 {lab=vdd}
N 1040 720 1380 720 {lab=vdd}
N 1380 720 1620 720 {lab=vdd}
N 1620 720 1960 720 {lab=vdd}
N 1960 720 2200 720 {lab=vdd}
N 2200 720 2540 720 {lab=vdd}
N 2540 720 2780 720 {lab=vdd}
N 100 1020 220 1020 {lab=vss}
N 220 1020 460 1020 {lab=vss}
N 460 1020 800 1020 {lab=vss}
N 800 1020 1040 1020 {lab=vss}
N 1040 1020 1380 1020 {lab=vss}
N 1380 1020 1620 1020 {lab=vss}
N 1620 1020 1960 1020 {lab=vss}
N 1960 1020 2200 1020 {lab=vss}
N 2200 1020 2540 1020 {lab=vss}
N 2540 1020 2780 1020 {lab=vss}
C {iopin.sym} 3280 -100 0 0 {name=p1 lab=vdd}
C {ipin.sym} -160 340 0 0 {name=p2 lab=iref}
C {ipin.sym} 2420 870 0 0 {name=p3 lab=code4}
C {ipin.sym} 1840 870 0 0 {name=p4 lab=code3}
C {ipin.sym} 1260 870 0 0 {name=p5 lab=code2}
C {ipin.sym} 680 870 0 0 {name=p6 lab=code1}
C {ipin.sym} 100 870 0 0 {name=p7 lab=code0}
C {iopin.sym} 3280 320 0 0 {name=p8 lab=vbias}
C {iopin.sym} 120 200 2 0 {name=p9 lab=vpref}
C {iopin.sym} 3280 500 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 1 {name=MIN l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 420 0 0 {name=MREF l=1u w=112u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 2 1 {name=MPREF l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 2 1 {name=MFIX l=1u w=112u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 2 1 {name=MU0 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 2 1 {name=MON0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 200 2 0 {name=MDUMP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 940 0 0 {name=MI0AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 2 1 {name=MI0AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 940 0 0 {name=MI0BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 800 2 1 {name=MI0BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 2 1 {name=MU1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 2 1 {name=MON1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 200 2 0 {name=MDUMP1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 940 0 0 {name=MI1AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 800 2 1 {name=MI1AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 940 0 0 {name=MI1BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 800 2 1 {name=MI1BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 2 1 {name=MU2 l=1u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 2 1 {name=MON2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 200 2 0 {name=MDUMP2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 940 0 0 {name=MI2AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 800 2 1 {name=MI2AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 940 0 0 {name=MI2BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 2 1 {name=MI2BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 2 1 {name=MU3 l=1u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 200 2 1 {name=MON3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 200 2 0 {name=MDUMP3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 940 0 0 {name=MI3AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 800 2 1 {name=MI3AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 940 0 0 {name=MI3BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 800 2 1 {name=MI3BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 2 1 {name=MU4 l=1u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 200 2 1 {name=MON4 l=0.13u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 200 2 0 {name=MDUMP4 l=0.13u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 940 0 0 {name=MI4AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 800 2 1 {name=MI4AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 940 0 0 {name=MI4BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 800 2 1 {name=MI4BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 420 0 0 {name=MDIODE l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 120 0 0 {name=l1 lab=unit_bit0}
C {lab_pin.sym} 830 250 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 920 270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l4 lab=code0_n}
C {lab_pin.sym} 960 200 2 0 {name=l5 lab=code0_buf}
C {lab_pin.sym} 1220 120 0 0 {name=l6 lab=unit_bit1}
C {lab_pin.sym} 1310 250 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1400 270 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l9 lab=code1_n}
C {lab_pin.sym} 1440 200 2 0 {name=l10 lab=code1_buf}
C {lab_pin.sym} 1700 120 0 0 {name=l11 lab=unit_bit2}
C {lab_pin.sym} 1790 250 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1880 270 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1660 200 0 0 {name=l14 lab=code2_n}
C {lab_pin.sym} 1920 200 2 0 {name=l15 lab=code2_buf}
C {lab_pin.sym} 2180 120 0 0 {name=l16 lab=unit_bit3}
C {lab_pin.sym} 2270 250 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2360 270 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 2140 200 0 0 {name=l19 lab=code3_n}
C {lab_pin.sym} 2400 200 2 0 {name=l20 lab=code3_buf}
C {lab_pin.sym} 2660 120 0 0 {name=l21 lab=unit_bit4}
C {lab_pin.sym} 2750 250 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 2840 270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l24 lab=code4_n}
C {lab_pin.sym} 2880 200 2 0 {name=l25 lab=code4_buf}
C {lab_pin.sym} 280 840 2 0 {name=l26 lab=code0_n}
C {lab_pin.sym} 500 870 2 0 {name=l27 lab=code0_buf}
C {lab_pin.sym} 860 840 2 0 {name=l28 lab=code1_n}
C {lab_pin.sym} 1080 870 2 0 {name=l29 lab=code1_buf}
C {lab_pin.sym} 1440 840 2 0 {name=l30 lab=code2_n}
C {lab_pin.sym} 1660 870 2 0 {name=l31 lab=code2_buf}
C {lab_pin.sym} 2020 840 2 0 {name=l32 lab=code3_n}
C {lab_pin.sym} 2240 870 2 0 {name=l33 lab=code3_buf}
C {lab_pin.sym} 2600 840 2 0 {name=l34 lab=code4_n}
C {lab_pin.sym} 2820 870 2 0 {name=l35 lab=code4_buf}
C {lab_pin.sym} 100 720 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 100 1020 0 0 {name=l37 lab=vss}
