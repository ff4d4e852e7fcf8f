v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica: pair of 25 um a side, 4% over an eighth of the tail so that the tail gm with the LO on lands on 8 k / R_s; I_s = 1.86 units (60 uA at tt) across R_s, k I_s = 12 I_s, trim in 7 uA steps} -40 -160 0 0 0.4 0.4 {}
T {push to a when on and chop 0} 1340 2280 0 0 0.15 0.15 {}
T {push to b when on and chop 1} 1800 2280 0 0 0.15 0.15 {}
T {on and chop 0} 2260 2280 0 0 0.15 0.15 {}
T {on and chop 1} 2720 2280 0 0 0.15 0.15 {}
T {bit on, T positive} 1000 2880 0 0 0.15 0.15 {}
T {bit on, T negative} 1460 2880 0 0 0.15 0.15 {}
T {bit 1, as bit 0} 2260 2880 0 0 0.15 0.15 {}
T {bit 2, as bit 0} 360 3480 0 0 0.15 0.15 {}
T {bit 3, as bit 0} 1620 3480 0 0 0.15 0.15 {}
T {pair, 4 units a side} 200 600 0 0 0.3 0.3 {}
T {6.24 um each, common centroid with side b in the layout} 200 640 0 0 0.15 0.15 {}
T {side b, as side a} 2220 600 0 0 0.3 0.3 {}
T {R_L, 33 um2 for matching} 520 85 0 0 0.15 0.15 {}
T {R_L, as RLA} 2540 30 0 0 0.15 0.15 {}
T {cascode, 4x the side so the two drains stay close, vcas 0.975 vdd} 170 290 0 0 0.15 0.15 {}
T {cascode, as MCA} 2570 285 0 0 0.15 0.15 {}
T {PMOS copies from vpref} 1500 30 0 0 0.3 0.3 {}
T {I_s push, 1.86 units: I_s R_s = 99.9 mV at tt} 1080 120 0 0 0.15 0.15 {}
T {feeds the NMOS mirror, equal to MPUSH} 2090 110 0 0 0.15 0.15 {}
T {push to side a} 975 305 0 0 0.15 0.15 {}
T {push to the centre, step off} 1415 305 0 0 0.15 0.15 {}
T {push to side b} 1775 305 0 0 0.15 0.15 {}
T {step resistor, centre on vbias} 980 460 0 0 0.3 0.3 {}
T {R_s/2 sets gm_tail = 8 k / R_s,
sized for +0.5 dB calibrated gain at tt} 990 345 0 0 0.15 0.15 {}
T {R_s/2, as RSA} 1615 585 0 0 0.15 0.15 {}
T {pull from side a} 850 725 0 0 0.15 0.15 {}
T {pull from the centre, step off} 1230 725 0 0 0.15 0.15 {}
T {pull from side b} 1650 725 0 0 0.15 0.15 {}
T {NMOS mirror} 1480 915 0 0 0.3 0.3 {}
T {I_s pull, 2 units} 1200 880 0 0 0.15 0.15 {}
T {NMOS diode, 2 units} 2090 880 0 0 0.15 0.15 {}
T {k I_s, 24 units} 120 1040 0 0 0.3 0.3 {}
T {trim, 7 uA steps} 680 1040 0 0 0.3 0.3 {}
T {from sense_p, chop 1} 168 1215 0 0 0.15 0.15 {}
T {from sense_n, chop 0} 348 1215 0 0 0.15 0.15 {}
T {dump, step off} 528 1215 0 0 0.15 0.15 {}
T {positive T sinks from sense_p} 728 1215 0 0 0.15 0.15 {}
T {negative T sinks from sense_n} 908 1215 0 0 0.15 0.15 {}
T {dump when the bit is off} 1088 1215 0 0 0.15 0.15 {}
T {bit 0, 1 quarter unit, 7 uA} 980 1460 0 0 0.15 0.15 {}
T {bit 1, 2 quarter units, 14 uA} 1540 1460 0 0 0.15 0.15 {}
T {bit 2, 4 quarter units, 28 uA} 2100 1460 0 0 0.15 0.15 {}
T {bit 3, 8 quarter units, 56 uA} 2660 1460 0 0 0.15 0.15 {}
T {switches as bit 0} 1288 1215 0 0 0.15 0.15 {}
T {switches as bit 0} 1848 1215 0 0 0.15 0.15 {}
T {switches as bit 0} 2408 1215 0 0 0.15 0.15 {}
T {control drivers} 60 1800 0 0 0.3 0.3 {}
T {trim drivers} 60 2400 0 0 0.3 0.3 {}
N -40 0 480 0 {lab=vdd}
N 0 190 -40 190 {lab=sense_p}
N 0 190 0 1160 {lab=sense_p}
N 0 1160 160 1160 {lab=sense_p}
N 60 1860 160 1860 {lab=vdd}
N 60 2260 160 2260 {lab=vss}
N 60 2460 160 2460 {lab=vdd}
N 60 2860 160 2860 {lab=vss}
N 60 3060 160 3060 {lab=vdd}
N 60 3460 160 3460 {lab=vss}
N 120 1940 120 2060 {lab=step_on}
N 120 2060 60 2060 {lab=step_on}
N 120 2060 120 2180 {lab=step_on}
N 120 2540 120 2660 {lab=trim4}
N 120 2660 60 2660 {lab=trim4}
N 120 2660 120 2780 {lab=trim4}
N 120 3140 120 3260 {lab=trim2}
N 120 3260 60 3260 {lab=trim2}
N 120 3260 120 3380 {lab=trim2}
N 160 1160 720 1160 {lab=sense_p}
N 160 1270 160 1160 {lab=sense_p}
N 160 1300 200 1300 {lab=vss}
N 160 1330 160 1390 {lab=steer}
N 160 1390 280 1390 {lab=steer}
N 160 1860 460 1860 {lab=vdd}
N 160 1910 160 1860 {lab=vdd}
N 160 1940 160 1910 {lab=vdd}
N 160 1970 160 2060 {lab=on_n}
N 160 2060 160 2150 {lab=on_n}
N 160 2060 360 2060 {lab=on_n}
N 160 2180 160 2210 {lab=vss}
N 160 2210 160 2260 {lab=vss}
N 160 2260 460 2260 {lab=vss}
N 160 2460 460 2460 {lab=vdd}
N 160 2510 160 2460 {lab=vdd}
N 160 2540 160 2510 {lab=vdd}
N 160 2570 160 2660 {lab=sign_n}
N 160 2660 160 2750 {lab=sign_n}
N 160 2660 360 2660 {lab=sign_n}
N 160 2780 160 2810 {lab=vss}
N 160 2810 160 2860 {lab=vss}
N 160 2860 460 2860 {lab=vss}
N 160 3060 460 3060 {lab=vdd}
N 160 3110 160 3060 {lab=vdd}
N 160 3140 160 3110 {lab=vdd}
N 160 3170 160 3260 {lab=trim2_n}
N 160 3260 160 3350 {lab=trim2_n}
N 160 3260 220 3260 {lab=trim2_n}
N 160 3380 160 3410 {lab=vss}
N 160 3410 160 3460 {lab=vss}
N 160 3460 460 3460 {lab=vss}
N 200 460 200 530 {lab=gate_a}
N 200 530 360 530 {lab=gate_a}
N 200 580 240 580 {lab=vss}
N 200 1300 200 1360 {lab=vss}
N 200 1360 380 1360 {lab=vss}
N 240 370 400 370 {lab=drain_a}
N 240 430 240 370 {lab=drain_a}
N 240 460 240 490 {lab=vss}
N 240 490 240 580 {lab=vss}
N 240 580 400 580 {lab=vss}
N 260 1540 300 1540 {lab=nref}
N 280 1390 340 1390 {lab=steer}
N 300 1470 300 1540 {lab=nref}
N 300 1540 860 1540 {lab=nref}
N 340 1270 340 1180 {lab=sense_n}
N 340 1300 380 1300 {lab=vss}
N 340 1330 340 1390 {lab=steer}
N 340 1390 520 1390 {lab=steer}
N 340 1440 340 1390 {lab=steer}
N 340 1470 340 1500 {lab=vss}
N 340 1500 340 1580 {lab=vss}
N 340 1580 900 1580 {lab=vss}
N 360 460 360 530 {lab=gate_a}
N 360 530 520 530 {lab=gate_a}
N 360 2060 420 2060 {lab=on_n}
N 360 2660 420 2660 {lab=sign_n}
N 380 1300 380 1360 {lab=vss}
N 380 1360 560 1360 {lab=vss}
N 400 370 440 370 {lab=drain_a}
N 400 430 400 370 {lab=drain_a}
N 400 460 400 490 {lab=vss}
N 400 490 400 580 {lab=vss}
N 400 580 500 580 {lab=vss}
N 420 1940 420 2060 {lab=on_n}
N 420 2060 420 2180 {lab=on_n}
N 420 2540 420 2660 {lab=sign_n}
N 420 2660 420 2780 {lab=sign_n}
N 440 260 360 260 {lab=vcas}
N 440 370 480 370 {lab=drain_a}
N 440 1100 520 1100 {lab=vdd}
N 460 1860 800 1860 {lab=vdd}
N 460 1910 460 1860 {lab=vdd}
N 460 1940 460 1910 {lab=vdd}
N 460 1970 460 2060 {lab=on_buf}
N 460 2060 460 2150 {lab=on_buf}
N 460 2060 520 2060 {lab=on_buf}
N 460 2180 460 2210 {lab=vss}
N 460 2210 460 2260 {lab=vss}
N 460 2260 800 2260 {lab=vss}
N 460 2460 800 2460 {lab=vdd}
N 460 2510 460 2460 {lab=vdd}
N 460 2540 460 2510 {lab=vdd}
N 460 2570 460 2660 {lab=sign_buf}
N 460 2660 460 2750 {lab=sign_buf}
N 460 2660 520 2660 {lab=sign_buf}
N 460 2780 460 2810 {lab=vss}
N 460 2810 460 2860 {lab=vss}
N 460 2860 800 2860 {lab=vss}
N 460 3060 660 3060 {lab=vdd}
N 460 3110 460 3060 {lab=vdd}
N 460 3140 460 3110 {lab=vdd}
N 460 3170 460 3200 {lab=mgtp2_stack}
N 460 3200 460 3230 {lab=mgtp2_stack}
N 460 3260 660 3260 {lab=vdd}
N 460 3290 460 3320 {lab=trim2_p}
N 460 3320 460 3350 {lab=trim2_p}
N 460 3320 660 3320 {lab=trim2_p}
N 460 3380 460 3410 {lab=vss}
N 460 3410 460 3460 {lab=vss}
N 460 3460 660 3460 {lab=vss}
N 480 0 1400 0 {lab=vdd}
N 480 70 480 0 {lab=vdd}
N 480 130 480 190 {lab=sense_p}
N 480 190 0 190 {lab=sense_p}
N 480 190 480 230 {lab=sense_p}
N 480 260 500 260 {lab=vss}
N 480 290 480 370 {lab=drain_a}
N 480 370 560 370 {lab=drain_a}
N 500 260 500 580 {lab=vss}
N 500 580 560 580 {lab=vss}
N 520 460 520 530 {lab=gate_a}
N 520 530 680 530 {lab=gate_a}
N 520 1100 1080 1100 {lab=vdd}
N 520 1270 520 1100 {lab=vdd}
N 520 1300 560 1300 {lab=vss}
N 520 1330 520 1390 {lab=steer}
N 560 370 720 370 {lab=drain_a}
N 560 430 560 370 {lab=drain_a}
N 560 460 560 490 {lab=vss}
N 560 490 560 580 {lab=vss}
N 560 580 720 580 {lab=vss}
N 560 1300 560 1360 {lab=vss}
N 560 1360 760 1360 {lab=vss}
N 660 3060 920 3060 {lab=vdd}
N 660 3260 660 3060 {lab=vdd}
N 660 3320 720 3320 {lab=trim2_p}
N 660 3350 660 3320 {lab=trim2_p}
N 660 3380 660 3410 {lab=vss}
N 660 3410 660 3460 {lab=vss}
N 660 3460 920 3460 {lab=vss}
N 680 460 680 530 {lab=gate_a}
N 680 530 900 530 {lab=gate_a}
N 720 430 720 370 {lab=drain_a}
N 720 460 720 490 {lab=vss}
N 720 490 720 580 {lab=vss}
N 720 1160 1280 1160 {lab=sense_p}
N 720 1270 720 1160 {lab=sense_p}
N 720 1300 760 1300 {lab=vss}
N 720 1330 720 1390 {lab=trim_sink0}
N 720 1390 840 1390 {lab=trim_sink0}
N 760 1300 760 1360 {lab=vss}
N 760 1360 940 1360 {lab=vss}
N 760 1940 760 2060 {lab=chop}
N 760 2060 700 2060 {lab=chop}
N 760 2060 760 2180 {lab=chop}
N 760 2540 760 2660 {lab=trim0}
N 760 2660 700 2660 {lab=trim0}
N 760 2660 760 2780 {lab=trim0}
N 800 1860 1100 1860 {lab=vdd}
N 800 1910 800 1860 {lab=vdd}
N 800 1940 800 1910 {lab=vdd}
N 800 1970 800 2060 {lab=chop_n}
N 800 2060 800 2150 {lab=chop_n}
N 800 2060 1000 2060 {lab=chop_n}
N 800 2180 800 2210 {lab=vss}
N 800 2210 800 2260 {lab=vss}
N 800 2260 1100 2260 {lab=vss}
N 800 2460 1100 2460 {lab=vdd}
N 800 2510 800 2460 {lab=vdd}
N 800 2540 800 2510 {lab=vdd}
N 800 2570 800 2660 {lab=trim0_n}
N 800 2660 800 2750 {lab=trim0_n}
N 800 2660 860 2660 {lab=trim0_n}
N 800 2780 800 2810 {lab=vss}
N 800 2810 800 2860 {lab=vss}
N 800 2860 1100 2860 {lab=vss}
N 840 1390 900 1390 {lab=trim_sink0}
N 860 1470 860 1540 {lab=nref}
N 860 1540 1420 1540 {lab=nref}
N 900 530 960 530 {lab=gate_a}
N 900 1180 340 1180 {lab=sense_n}
N 900 1270 900 1180 {lab=sense_n}
N 900 1300 940 1300 {lab=vss}
N 900 1330 900 1390 {lab=trim_sink0}
N 900 1390 1080 1390 {lab=trim_sink0}
N 900 1440 900 1390 {lab=trim_sink0}
N 900 1470 900 1500 {lab=vss}
N 900 1500 900 1580 {lab=vss}
N 900 1580 1460 1580 {lab=vss}
N 920 3060 1120 3060 {lab=vdd}
N 920 3110 920 3060 {lab=vdd}
N 920 3140 920 3110 {lab=vdd}
N 920 3170 920 3200 {lab=mgtm2_stack}
N 920 3200 920 3230 {lab=mgtm2_stack}
N 920 3260 1120 3260 {lab=vdd}
N 920 3290 920 3320 {lab=trim2_m}
N 920 3320 920 3350 {lab=trim2_m}
N 920 3320 1120 3320 {lab=trim2_m}
N 920 3380 920 3410 {lab=vss}
N 920 3410 920 3460 {lab=vss}
N 920 3460 1120 3460 {lab=vss}
N 940 1300 940 1360 {lab=vss}
N 940 1360 1120 1360 {lab=vss}
N 960 190 1060 190 {lab=push}
N 960 230 960 190 {lab=push}
N 960 260 1000 260 {lab=vdd}
N 960 290 960 330 {lab=gate_a}
N 960 330 960 530 {lab=gate_a}
N 960 330 1240 330 {lab=gate_a}
N 960 530 960 670 {lab=gate_a}
N 960 700 1000 700 {lab=vss}
N 960 730 960 790 {lab=pull}
N 960 790 1060 790 {lab=pull}
N 1000 215 1440 215 {lab=vdd}
N 1000 260 1000 215 {lab=vdd}
N 1000 700 1000 755 {lab=vss}
N 1000 755 1440 755 {lab=vss}
N 1000 2060 1060 2060 {lab=chop_n}
N 1060 190 1400 190 {lab=push}
N 1060 790 1400 790 {lab=pull}
N 1060 1940 1060 2060 {lab=chop_n}
N 1060 2060 1060 2180 {lab=chop_n}
N 1080 1100 1640 1100 {lab=vdd}
N 1080 1270 1080 1100 {lab=vdd}
N 1080 1300 1120 1300 {lab=vss}
N 1080 1330 1080 1390 {lab=trim_sink0}
N 1100 1860 1440 1860 {lab=vdd}
N 1100 1910 1100 1860 {lab=vdd}
N 1100 1940 1100 1910 {lab=vdd}
N 1100 1970 1100 2060 {lab=chop_buf}
N 1100 2060 1100 2150 {lab=chop_buf}
N 1100 2060 1160 2060 {lab=chop_buf}
N 1100 2180 1100 2210 {lab=vss}
N 1100 2210 1100 2260 {lab=vss}
N 1100 2260 1440 2260 {lab=vss}
N 1100 2460 1300 2460 {lab=vdd}
N 1100 2510 1100 2460 {lab=vdd}
N 1100 2540 1100 2510 {lab=vdd}
N 1100 2570 1100 2600 {lab=mgtp0_stack}
N 1100 2600 1100 2630 {lab=mgtp0_stack}
N 1100 2660 1300 2660 {lab=vdd}
N 1100 2690 1100 2720 {lab=trim0_p}
N 1100 2720 1100 2750 {lab=trim0_p}
N 1100 2720 1300 2720 {lab=trim0_p}
N 1100 2780 1100 2810 {lab=vss}
N 1100 2810 1100 2860 {lab=vss}
N 1100 2860 1300 2860 {lab=vss}
N 1120 1300 1120 1360 {lab=vss}
N 1120 1360 1320 1360 {lab=vss}
N 1120 3060 1420 3060 {lab=vdd}
N 1120 3260 1120 3060 {lab=vdd}
N 1120 3320 1180 3320 {lab=trim2_m}
N 1120 3350 1120 3320 {lab=trim2_m}
N 1120 3380 1120 3410 {lab=vss}
N 1120 3410 1120 3460 {lab=vss}
N 1120 3460 1420 3460 {lab=vss}
N 1200 430 1240 430 {lab=vbias}
N 1240 330 1240 350 {lab=gate_a}
N 1240 410 1240 430 {lab=vbias}
N 1240 430 1400 430 {lab=vbias}
N 1280 1160 1840 1160 {lab=sense_p}
N 1280 1270 1280 1160 {lab=sense_p}
N 1280 1300 1320 1300 {lab=vss}
N 1280 1330 1280 1390 {lab=trim_sink1}
N 1280 1390 1400 1390 {lab=trim_sink1}
N 1300 2460 1560 2460 {lab=vdd}
N 1300 2660 1300 2460 {lab=vdd}
N 1300 2720 1360 2720 {lab=trim0_p}
N 1300 2750 1300 2720 {lab=trim0_p}
N 1300 2780 1300 2810 {lab=vss}
N 1300 2810 1300 2860 {lab=vss}
N 1300 2860 1560 2860 {lab=vss}
N 1320 960 1400 960 {lab=vss}
N 1320 1300 1320 1360 {lab=vss}
N 1320 1360 1500 1360 {lab=vss}
N 1380 3140 1380 3260 {lab=trim3}
N 1380 3260 1320 3260 {lab=trim3}
N 1380 3260 1380 3380 {lab=trim3}
N 1400 0 2000 0 {lab=vdd}
N 1400 70 1400 0 {lab=vdd}
N 1400 100 1400 70 {lab=vdd}
N 1400 130 1400 190 {lab=push}
N 1400 190 1760 190 {lab=push}
N 1400 230 1400 190 {lab=push}
N 1400 260 1440 260 {lab=vdd}
N 1400 290 1400 430 {lab=vbias}
N 1400 430 1400 470 {lab=vbias}
N 1400 470 1400 670 {lab=vbias}
N 1400 470 1600 470 {lab=vbias}
N 1400 700 1440 700 {lab=vss}
N 1400 730 1400 790 {lab=pull}
N 1400 790 1760 790 {lab=pull}
N 1400 840 1400 790 {lab=pull}
N 1400 870 1400 900 {lab=vss}
N 1400 900 1400 960 {lab=vss}
N 1400 960 2000 960 {lab=vss}
N 1400 1390 1460 1390 {lab=trim_sink1}
N 1420 1470 1420 1540 {lab=nref}
N 1420 1540 1980 1540 {lab=nref}
N 1420 3060 1720 3060 {lab=vdd}
N 1420 3110 1420 3060 {lab=vdd}
N 1420 3140 1420 3110 {lab=vdd}
N 1420 3170 1420 3260 {lab=trim3_n}
N 1420 3260 1420 3350 {lab=trim3_n}
N 1420 3260 1480 3260 {lab=trim3_n}
N 1420 3380 1420 3410 {lab=vss}
N 1420 3410 1420 3460 {lab=vss}
N 1420 3460 1720 3460 {lab=vss}
N 1440 100 1780 100 {lab=vpref}
N 1440 215 1800 215 {lab=vdd}
N 1440 260 1440 215 {lab=vdd}
N 1440 700 1440 755 {lab=vss}
N 1440 755 1800 755 {lab=vss}
N 1440 870 1960 870 {lab=nref}
N 1440 1860 1640 1860 {lab=vdd}
N 1440 1910 1440 1860 {lab=vdd}
N 1440 1940 1440 1910 {lab=vdd}
N 1440 1970 1440 2000 {lab=push_a_n}
N 1440 2000 1440 2030 {lab=push_a_n}
N 1440 2000 1640 2000 {lab=push_a_n}
N 1440 2060 1640 2060 {lab=vss}
N 1440 2090 1440 2120 {lab=mgpa_stack}
N 1440 2120 1440 2150 {lab=mgpa_stack}
N 1440 2180 1440 2210 {lab=vss}
N 1440 2210 1440 2260 {lab=vss}
N 1440 2260 1640 2260 {lab=vss}
N 1460 1180 900 1180 {lab=sense_n}
N 1460 1270 1460 1180 {lab=sense_n}
N 1460 1300 1500 1300 {lab=vss}
N 1460 1330 1460 1390 {lab=trim_sink1}
N 1460 1390 1640 1390 {lab=trim_sink1}
N 1460 1440 1460 1390 {lab=trim_sink1}
N 1460 1470 1460 1500 {lab=vss}
N 1460 1500 1460 1580 {lab=vss}
N 1460 1580 2020 1580 {lab=vss}
N 1500 1300 1500 1360 {lab=vss}
N 1500 1360 1680 1360 {lab=vss}
N 1560 2460 1760 2460 {lab=vdd}
N 1560 2510 1560 2460 {lab=vdd}
N 1560 2540 1560 2510 {lab=vdd}
N 1560 2570 1560 2600 {lab=mgtm0_stack}
N 1560 2600 1560 2630 {lab=mgtm0_stack}
N 1560 2660 1760 2660 {lab=vdd}
N 1560 2690 1560 2720 {lab=trim0_m}
N 1560 2720 1560 2750 {lab=trim0_m}
N 1560 2720 1760 2720 {lab=trim0_m}
N 1560 2780 1560 2810 {lab=vss}
N 1560 2810 1560 2860 {lab=vss}
N 1560 2860 1760 2860 {lab=vss}
N 1600 470 1600 540 {lab=vbias}
N 1600 600 1600 620 {lab=gate_b}
N 1600 620 1760 620 {lab=gate_b}
N 1640 1100 2200 1100 {lab=vdd}
N 1640 1270 1640 1100 {lab=vdd}
N 1640 1300 1680 1300 {lab=vss}
N 1640 1330 1640 1390 {lab=trim_sink1}
N 1640 1860 1900 1860 {lab=vdd}
N 1640 1910 1640 1860 {lab=vdd}
N 1640 1940 1640 1910 {lab=vdd}
N 1640 1970 1640 2000 {lab=push_a_n}
N 1640 2000 1700 2000 {lab=push_a_n}
N 1640 2060 1640 2260 {lab=vss}
N 1640 2260 1900 2260 {lab=vss}
N 1680 1300 1680 1360 {lab=vss}
N 1680 1360 1880 1360 {lab=vss}
N 1720 3060 1920 3060 {lab=vdd}
N 1720 3110 1720 3060 {lab=vdd}
N 1720 3140 1720 3110 {lab=vdd}
N 1720 3170 1720 3200 {lab=mgtp3_stack}
N 1720 3200 1720 3230 {lab=mgtp3_stack}
N 1720 3260 1920 3260 {lab=vdd}
N 1720 3290 1720 3320 {lab=trim3_p}
N 1720 3320 1720 3350 {lab=trim3_p}
N 1720 3320 1920 3320 {lab=trim3_p}
N 1720 3380 1720 3410 {lab=vss}
N 1720 3410 1720 3460 {lab=vss}
N 1720 3460 1920 3460 {lab=vss}
N 1760 230 1760 190 {lab=push}
N 1760 260 1800 260 {lab=vdd}
N 1760 290 1760 530 {lab=gate_b}
N 1760 530 1760 620 {lab=gate_b}
N 1760 530 1880 530 {lab=gate_b}
N 1760 620 1760 670 {lab=gate_b}
N 1760 700 1800 700 {lab=vss}
N 1760 730 1760 790 {lab=pull}
N 1760 2460 2060 2460 {lab=vdd}
N 1760 2660 1760 2460 {lab=vdd}
N 1760 2720 1820 2720 {lab=trim0_m}
N 1760 2750 1760 2720 {lab=trim0_m}
N 1760 2780 1760 2810 {lab=vss}
N 1760 2810 1760 2860 {lab=vss}
N 1760 2860 2060 2860 {lab=vss}
N 1780 100 1780 150 {lab=vpref}
N 1780 100 1960 100 {lab=vpref}
N 1780 150 1740 150 {lab=vpref}
N 1800 215 1840 215 {lab=vdd}
N 1800 260 1800 215 {lab=vdd}
N 1800 700 1800 755 {lab=vss}
N 1800 755 1840 755 {lab=vss}
N 1840 1160 2400 1160 {lab=sense_p}
N 1840 1270 1840 1160 {lab=sense_p}
N 1840 1300 1880 1300 {lab=vss}
N 1840 1330 1840 1390 {lab=trim_sink2}
N 1840 1390 1960 1390 {lab=trim_sink2}
N 1880 530 2320 530 {lab=gate_b}
N 1880 1300 1880 1360 {lab=vss}
N 1880 1360 2060 1360 {lab=vss}
N 1900 1860 2100 1860 {lab=vdd}
N 1900 1910 1900 1860 {lab=vdd}
N 1900 1940 1900 1910 {lab=vdd}
N 1900 1970 1900 2000 {lab=push_b_n}
N 1900 2000 1900 2030 {lab=push_b_n}
N 1900 2000 2100 2000 {lab=push_b_n}
N 1900 2060 2100 2060 {lab=vss}
N 1900 2090 1900 2120 {lab=mgpb_stack}
N 1900 2120 1900 2150 {lab=mgpb_stack}
N 1900 2180 1900 2210 {lab=vss}
N 1900 2210 1900 2260 {lab=vss}
N 1900 2260 2100 2260 {lab=vss}
N 1920 3060 2180 3060 {lab=vdd}
N 1920 3260 1920 3060 {lab=vdd}
N 1920 3320 1980 3320 {lab=trim3_p}
N 1920 3350 1920 3320 {lab=trim3_p}
N 1920 3380 1920 3410 {lab=vss}
N 1920 3410 1920 3460 {lab=vss}
N 1920 3460 2180 3460 {lab=vss}
N 1960 810 1960 870 {lab=nref}
N 1960 1390 2020 1390 {lab=trim_sink2}
N 1980 1470 1980 1540 {lab=nref}
N 1980 1540 2540 1540 {lab=nref}
N 2000 0 2520 0 {lab=vdd}
N 2000 70 2000 0 {lab=vdd}
N 2000 100 2000 70 {lab=vdd}
N 2000 130 2000 810 {lab=nref}
N 2000 810 1960 810 {lab=nref}
N 2000 810 2000 840 {lab=nref}
N 2000 810 2080 810 {lab=nref}
N 2000 870 2000 900 {lab=vss}
N 2000 900 2000 960 {lab=vss}
N 2020 1180 1460 1180 {lab=sense_n}
N 2020 1270 2020 1180 {lab=sense_n}
N 2020 1300 2060 1300 {lab=vss}
N 2020 1330 2020 1390 {lab=trim_sink2}
N 2020 1390 2200 1390 {lab=trim_sink2}
N 2020 1440 2020 1390 {lab=trim_sink2}
N 2020 1470 2020 1500 {lab=vss}
N 2020 1500 2020 1580 {lab=vss}
N 2020 1580 2580 1580 {lab=vss}
N 2020 2540 2020 2660 {lab=trim1}
N 2020 2660 1960 2660 {lab=trim1}
N 2020 2660 2020 2780 {lab=trim1}
N 2060 1300 2060 1360 {lab=vss}
N 2060 1360 2240 1360 {lab=vss}
N 2060 2460 2360 2460 {lab=vdd}
N 2060 2510 2060 2460 {lab=vdd}
N 2060 2540 2060 2510 {lab=vdd}
N 2060 2570 2060 2660 {lab=trim1_n}
N 2060 2660 2060 2750 {lab=trim1_n}
N 2060 2660 2120 2660 {lab=trim1_n}
N 2060 2780 2060 2810 {lab=vss}
N 2060 2810 2060 2860 {lab=vss}
N 2060 2860 2360 2860 {lab=vss}
N 2100 1860 2360 1860 {lab=vdd}
N 2100 1910 2100 1860 {lab=vdd}
N 2100 1940 2100 1910 {lab=vdd}
N 2100 1970 2100 2000 {lab=push_b_n}
N 2100 2000 2160 2000 {lab=push_b_n}
N 2100 2060 2100 2260 {lab=vss}
N 2100 2260 2360 2260 {lab=vss}
N 2180 3060 2380 3060 {lab=vdd}
N 2180 3110 2180 3060 {lab=vdd}
N 2180 3140 2180 3110 {lab=vdd}
N 2180 3170 2180 3200 {lab=mgtm3_stack}
N 2180 3200 2180 3230 {lab=mgtm3_stack}
N 2180 3260 2380 3260 {lab=vdd}
N 2180 3290 2180 3320 {lab=trim3_m}
N 2180 3320 2180 3350 {lab=trim3_m}
N 2180 3320 2380 3320 {lab=trim3_m}
N 2180 3380 2180 3410 {lab=vss}
N 2180 3410 2180 3460 {lab=vss}
N 2180 3460 2380 3460 {lab=vss}
N 2200 1100 2760 1100 {lab=vdd}
N 2200 1270 2200 1100 {lab=vdd}
N 2200 1300 2240 1300 {lab=vss}
N 2200 1330 2200 1390 {lab=trim_sink2}
N 2240 1300 2240 1360 {lab=vss}
N 2240 1360 2440 1360 {lab=vss}
N 2280 370 2440 370 {lab=drain_b}
N 2280 430 2280 370 {lab=drain_b}
N 2280 460 2280 490 {lab=vss}
N 2280 490 2280 580 {lab=vss}
N 2280 580 2440 580 {lab=vss}
N 2320 460 2320 530 {lab=gate_b}
N 2320 530 2480 530 {lab=gate_b}
N 2360 1860 2560 1860 {lab=vdd}
N 2360 1910 2360 1860 {lab=vdd}
N 2360 1940 2360 1910 {lab=vdd}
N 2360 1970 2360 2000 {lab=mgs0_stack}
N 2360 2000 2360 2030 {lab=mgs0_stack}
N 2360 2060 2560 2060 {lab=vdd}
N 2360 2090 2360 2120 {lab=steer_0}
N 2360 2120 2360 2150 {lab=steer_0}
N 2360 2120 2560 2120 {lab=steer_0}
N 2360 2180 2360 2210 {lab=vss}
N 2360 2210 2360 2260 {lab=vss}
N 2360 2260 2560 2260 {lab=vss}
N 2360 2460 2560 2460 {lab=vdd}
N 2360 2510 2360 2460 {lab=vdd}
N 2360 2540 2360 2510 {lab=vdd}
N 2360 2570 2360 2600 {lab=mgtp1_stack}
N 2360 2600 2360 2630 {lab=mgtp1_stack}
N 2360 2660 2560 2660 {lab=vdd}
N 2360 2690 2360 2720 {lab=trim1_p}
N 2360 2720 2360 2750 {lab=trim1_p}
N 2360 2720 2560 2720 {lab=trim1_p}
N 2360 2780 2360 2810 {lab=vss}
N 2360 2810 2360 2860 {lab=vss}
N 2360 2860 2560 2860 {lab=vss}
N 2380 3260 2380 3060 {lab=vdd}
N 2380 3320 2440 3320 {lab=trim3_m}
N 2380 3350 2380 3320 {lab=trim3_m}
N 2380 3380 2380 3410 {lab=vss}
N 2380 3410 2380 3460 {lab=vss}
N 2400 1270 2400 1160 {lab=sense_p}
N 2400 1300 2440 1300 {lab=vss}
N 2400 1330 2400 1390 {lab=trim_sink3}
N 2400 1390 2520 1390 {lab=trim_sink3}
N 2440 370 2520 370 {lab=drain_b}
N 2440 430 2440 370 {lab=drain_b}
N 2440 460 2440 490 {lab=vss}
N 2440 490 2440 580 {lab=vss}
N 2440 580 2500 580 {lab=vss}
N 2440 1300 2440 1360 {lab=vss}
N 2440 1360 2620 1360 {lab=vss}
N 2480 460 2480 530 {lab=gate_b}
N 2480 530 2640 530 {lab=gate_b}
N 2500 260 2500 580 {lab=vss}
N 2500 580 2600 580 {lab=vss}
N 2520 70 2520 0 {lab=vdd}
N 2520 130 2520 170 {lab=sense_n}
N 2520 170 2520 230 {lab=sense_n}
N 2520 170 3120 170 {lab=sense_n}
N 2520 260 2500 260 {lab=vss}
N 2520 290 2520 370 {lab=drain_b}
N 2520 370 2600 370 {lab=drain_b}
N 2520 1390 2580 1390 {lab=trim_sink3}
N 2540 1470 2540 1540 {lab=nref}
N 2560 1860 2820 1860 {lab=vdd}
N 2560 2060 2560 1860 {lab=vdd}
N 2560 2120 2620 2120 {lab=steer_0}
N 2560 2150 2560 2120 {lab=steer_0}
N 2560 2180 2560 2210 {lab=vss}
N 2560 2210 2560 2260 {lab=vss}
N 2560 2260 2820 2260 {lab=vss}
N 2560 2460 2820 2460 {lab=vdd}
N 2560 2660 2560 2460 {lab=vdd}
N 2560 2720 2620 2720 {lab=trim1_p}
N 2560 2750 2560 2720 {lab=trim1_p}
N 2560 2780 2560 2810 {lab=vss}
N 2560 2810 2560 2860 {lab=vss}
N 2560 2860 2820 2860 {lab=vss}
N 2580 1180 2020 1180 {lab=sense_n}
N 2580 1270 2580 1180 {lab=sense_n}
N 2580 1300 2620 1300 {lab=vss}
N 2580 1330 2580 1390 {lab=trim_sink3}
N 2580 1390 2760 1390 {lab=trim_sink3}
N 2580 1440 2580 1390 {lab=trim_sink3}
N 2580 1470 2580 1500 {lab=vss}
N 2580 1500 2580 1580 {lab=vss}
N 2580 1580 2660 1580 {lab=vss}
N 2600 370 2760 370 {lab=drain_b}
N 2600 430 2600 370 {lab=drain_b}
N 2600 460 2600 490 {lab=vss}
N 2600 490 2600 580 {lab=vss}
N 2600 580 2760 580 {lab=vss}
N 2620 1300 2620 1360 {lab=vss}
N 2620 1360 2800 1360 {lab=vss}
N 2640 460 2640 530 {lab=gate_b}
N 2640 530 2800 530 {lab=gate_b}
N 2760 430 2760 370 {lab=drain_b}
N 2760 460 2760 490 {lab=vss}
N 2760 490 2760 580 {lab=vss}
N 2760 580 2840 580 {lab=vss}
N 2760 1270 2760 1100 {lab=vdd}
N 2760 1300 2800 1300 {lab=vss}
N 2760 1330 2760 1390 {lab=trim_sink3}
N 2800 460 2800 530 {lab=gate_b}
N 2800 1300 2800 1360 {lab=vss}
N 2800 1360 2840 1360 {lab=vss}
N 2820 1860 3020 1860 {lab=vdd}
N 2820 1910 2820 1860 {lab=vdd}
N 2820 1940 2820 1910 {lab=vdd}
N 2820 1970 2820 2000 {lab=mgs1_stack}
N 2820 2000 2820 2030 {lab=mgs1_stack}
N 2820 2060 3020 2060 {lab=vdd}
N 2820 2090 2820 2120 {lab=steer_1}
N 2820 2120 2820 2150 {lab=steer_1}
N 2820 2120 3020 2120 {lab=steer_1}
N 2820 2180 2820 2210 {lab=vss}
N 2820 2210 2820 2260 {lab=vss}
N 2820 2260 3020 2260 {lab=vss}
N 2820 2460 3020 2460 {lab=vdd}
N 2820 2510 2820 2460 {lab=vdd}
N 2820 2540 2820 2510 {lab=vdd}
N 2820 2570 2820 2600 {lab=mgtm1_stack}
N 2820 2600 2820 2630 {lab=mgtm1_stack}
N 2820 2660 3020 2660 {lab=vdd}
N 2820 2690 2820 2720 {lab=trim1_m}
N 2820 2720 2820 2750 {lab=trim1_m}
N 2820 2720 3020 2720 {lab=trim1_m}
N 2820 2780 2820 2810 {lab=vss}
N 2820 2810 2820 2860 {lab=vss}
N 2820 2860 3020 2860 {lab=vss}
N 3020 2060 3020 1860 {lab=vdd}
N 3020 2120 3080 2120 {lab=steer_1}
N 3020 2150 3020 2120 {lab=steer_1}
N 3020 2180 3020 2210 {lab=vss}
N 3020 2210 3020 2260 {lab=vss}
N 3020 2660 3020 2460 {lab=vdd}
N 3020 2720 3080 2720 {lab=trim1_m}
N 3020 2750 3020 2720 {lab=trim1_m}
N 3020 2780 3020 2810 {lab=vss}
N 3020 2810 3020 2860 {lab=vss}
N 3120 170 3120 1180 {lab=sense_n}
N 3120 170 3160 170 {lab=sense_n}
N 3120 1180 2580 1180 {lab=sense_n}
C {iopin.sym} -40 0 0 1 {name=p1 lab=vdd}
C {ipin.sym} 1200 430 0 0 {name=p2 lab=vbias}
C {ipin.sym} 1740 150 0 0 {name=p3 lab=vpref}
C {ipin.sym} 360 260 0 0 {name=p4 lab=vcas}
C {ipin.sym} 60 2060 0 0 {name=p5 lab=step_on}
C {ipin.sym} 700 2060 0 0 {name=p6 lab=chop}
C {ipin.sym} 60 2660 0 0 {name=p7 lab=trim4}
C {ipin.sym} 1320 3260 0 0 {name=p8 lab=trim3}
C {ipin.sym} 60 3260 0 0 {name=p9 lab=trim2}
C {ipin.sym} 1960 2660 0 0 {name=p10 lab=trim1}
C {ipin.sym} 700 2660 0 0 {name=p11 lab=trim0}
C {iopin.sym} -40 190 0 1 {name=p12 lab=sense_p}
C {iopin.sym} 3160 170 0 0 {name=p13 lab=sense_n}
C {iopin.sym} 200 580 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 460 0 0 {name=MA0 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 460 0 1 {name=MB0 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 460 0 0 {name=MA1 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 460 0 1 {name=MB1 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 460 0 0 {name=MA2 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 460 0 1 {name=MB2 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 460 0 0 {name=MA3 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 460 0 1 {name=MB3 l=0.13u w=6.24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=MCA l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 260 0 1 {name=MCB l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 480 100 0 1 {name=RLA w=6u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2520 100 0 0 {name=RLB w=6u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1240 380 0 0 {name=RSA w=2u l=6.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 570 0 1 {name=RSB w=2u l=6.16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 100 2 0 {name=MPUSH l=1u w=29.75u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 100 2 1 {name=MFEED l=1u w=29.75u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 260 2 1 {name=MPA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 260 2 1 {name=MPB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 260 2 1 {name=MPC l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 870 0 0 {name=MNREF l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 870 0 1 {name=MPULL l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 700 0 0 {name=MLA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 700 0 0 {name=MLB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 700 0 0 {name=MLC l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1470 0 0 {name=MK l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1300 0 0 {name=MKP l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MKN l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1300 0 0 {name=MKD l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1470 0 0 {name=MT0 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1300 0 0 {name=MTP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1300 0 0 {name=MTN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1300 0 0 {name=MTD0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1470 0 0 {name=MT1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1300 0 0 {name=MTD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1470 0 0 {name=MT2 l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1300 0 0 {name=MTP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MTN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1300 0 0 {name=MTD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1470 0 0 {name=MT3 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1300 0 0 {name=MTP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1300 0 0 {name=MTN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1300 0 0 {name=MTD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2180 0 0 {name=MIONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1940 2 1 {name=MIONP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2180 0 0 {name=MIONBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1940 2 1 {name=MIONBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2180 0 0 {name=MICHN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1940 2 1 {name=MICHP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2180 0 0 {name=MICHBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1940 2 1 {name=MICHBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2060 0 0 {name=MGPANA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 2180 0 0 {name=MGPANB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1940 2 1 {name=MGPAPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1940 2 1 {name=MGPAPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2060 0 0 {name=MGPBNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2180 0 0 {name=MGPBNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1940 2 1 {name=MGPBPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1940 2 1 {name=MGPBPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2180 0 0 {name=MGS0NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 2180 0 0 {name=MGS0NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1940 2 1 {name=MGS0PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2060 2 1 {name=MGS0PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2180 0 0 {name=MGS1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2180 0 0 {name=MGS1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1940 2 1 {name=MGS1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2060 2 1 {name=MGS1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 2780 0 0 {name=MISGN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2540 2 1 {name=MISGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2780 0 0 {name=MISGBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2540 2 1 {name=MISGBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2780 0 0 {name=MIT0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2540 2 1 {name=MIT0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2780 0 0 {name=MGTP0NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2780 0 0 {name=MGTP0NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2540 2 1 {name=MGTP0PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2660 2 1 {name=MGTP0PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2780 0 0 {name=MGTM0NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2780 0 0 {name=MGTM0NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2540 2 1 {name=MGTM0PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2660 2 1 {name=MGTM0PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2780 0 0 {name=MIT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 2540 2 1 {name=MIT1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2780 0 0 {name=MGTP1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 2780 0 0 {name=MGTP1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2540 2 1 {name=MGTP1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2660 2 1 {name=MGTP1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2780 0 0 {name=MGTM1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2780 0 0 {name=MGTM1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2540 2 1 {name=MGTM1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2660 2 1 {name=MGTM1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 3380 0 0 {name=MIT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 3140 2 1 {name=MIT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3380 0 0 {name=MGTP2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3380 0 0 {name=MGTP2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3140 2 1 {name=MGTP2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3260 2 1 {name=MGTP2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3380 0 0 {name=MGTM2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3380 0 0 {name=MGTM2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3140 2 1 {name=MGTM2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3260 2 1 {name=MGTM2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3380 0 0 {name=MIT3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3140 2 1 {name=MIT3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3380 0 0 {name=MGTP3NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3380 0 0 {name=MGTP3NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3140 2 1 {name=MGTP3PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3260 2 1 {name=MGTP3PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3380 0 0 {name=MGTM3NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 3380 0 0 {name=MGTM3NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3140 2 1 {name=MGTM3PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 3260 2 1 {name=MGTM3PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 440 370 0 0 {name=l1 lab=drain_a}
C {lab_wire.sym} 900 530 0 0 {name=l2 lab=gate_a}
C {lab_wire.sym} 1060 190 0 0 {name=l3 lab=push}
C {lab_pin.sym} 1840 215 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 920 260 0 0 {name=l5 lab=push_a_n}
C {lab_pin.sym} 1360 260 0 0 {name=l6 lab=on_buf}
C {lab_pin.sym} 1720 260 0 0 {name=l7 lab=push_b_n}
C {lab_wire.sym} 1880 530 0 0 {name=l8 lab=gate_b}
C {lab_pin.sym} 1840 755 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 1060 790 0 0 {name=l10 lab=pull}
C {lab_pin.sym} 920 700 0 0 {name=l11 lab=steer_1}
C {lab_pin.sym} 1360 700 0 0 {name=l12 lab=on_n}
C {lab_pin.sym} 1720 700 0 0 {name=l13 lab=steer_0}
C {lab_pin.sym} 1320 960 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 2080 810 0 1 {name=l15 lab=nref}
C {lab_pin.sym} 2560 260 0 1 {name=l16 lab=vcas}
C {lab_wire.sym} 2600 370 0 0 {name=l17 lab=drain_b}
C {lab_pin.sym} 2840 580 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 120 1300 0 0 {name=l19 lab=steer_1}
C {lab_pin.sym} 300 1300 0 0 {name=l20 lab=steer_0}
C {lab_pin.sym} 480 1300 0 0 {name=l21 lab=on_n}
C {lab_wire.sym} 280 1390 0 0 {name=l22 lab=steer}
C {lab_pin.sym} 680 1300 0 0 {name=l23 lab=trim0_p}
C {lab_pin.sym} 860 1300 0 0 {name=l24 lab=trim0_m}
C {lab_pin.sym} 1040 1300 0 0 {name=l25 lab=trim0_n}
C {lab_wire.sym} 840 1390 0 0 {name=l26 lab=trim_sink0}
C {lab_pin.sym} 1240 1300 0 0 {name=l27 lab=trim1_p}
C {lab_pin.sym} 1420 1300 0 0 {name=l28 lab=trim1_m}
C {lab_pin.sym} 1600 1300 0 0 {name=l29 lab=trim1_n}
C {lab_wire.sym} 1400 1390 0 0 {name=l30 lab=trim_sink1}
C {lab_pin.sym} 1800 1300 0 0 {name=l31 lab=trim2_p}
C {lab_pin.sym} 1980 1300 0 0 {name=l32 lab=trim2_m}
C {lab_pin.sym} 2160 1300 0 0 {name=l33 lab=trim2_n}
C {lab_wire.sym} 1960 1390 0 0 {name=l34 lab=trim_sink2}
C {lab_pin.sym} 2360 1300 0 0 {name=l35 lab=trim3_p}
C {lab_pin.sym} 2540 1300 0 0 {name=l36 lab=trim3_m}
C {lab_pin.sym} 2720 1300 0 0 {name=l37 lab=trim3_n}
C {lab_wire.sym} 2520 1390 0 0 {name=l38 lab=trim_sink3}
C {lab_pin.sym} 440 1100 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2840 1360 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 260 1540 0 0 {name=l41 lab=nref}
C {lab_pin.sym} 2660 1580 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 360 2060 0 0 {name=l43 lab=on_n}
C {lab_pin.sym} 520 2060 0 1 {name=l44 lab=on_buf}
C {lab_pin.sym} 1000 2060 0 0 {name=l45 lab=chop_n}
C {lab_pin.sym} 1160 2060 0 1 {name=l46 lab=chop_buf}
C {lab_wire.sym} 1440 2120 0 0 {name=l47 lab=mgpa_stack}
C {lab_pin.sym} 1700 2000 0 1 {name=l48 lab=push_a_n}
C {lab_pin.sym} 1400 1940 0 0 {name=l49 lab=on_buf}
C {lab_pin.sym} 1400 2060 0 0 {name=l50 lab=on_buf}
C {lab_pin.sym} 1600 1940 0 0 {name=l51 lab=chop_n}
C {lab_pin.sym} 1400 2180 0 0 {name=l52 lab=chop_n}
C {lab_wire.sym} 1900 2120 0 0 {name=l53 lab=mgpb_stack}
C {lab_pin.sym} 2160 2000 0 1 {name=l54 lab=push_b_n}
C {lab_pin.sym} 1860 1940 0 0 {name=l55 lab=on_buf}
C {lab_pin.sym} 1860 2060 0 0 {name=l56 lab=on_buf}
C {lab_pin.sym} 2060 1940 0 0 {name=l57 lab=chop_buf}
C {lab_pin.sym} 1860 2180 0 0 {name=l58 lab=chop_buf}
C {lab_wire.sym} 2360 2000 0 0 {name=l59 lab=mgs0_stack}
C {lab_pin.sym} 2620 2120 0 1 {name=l60 lab=steer_0}
C {lab_pin.sym} 2320 1940 0 0 {name=l61 lab=on_n}
C {lab_pin.sym} 2320 2060 0 0 {name=l62 lab=chop_buf}
C {lab_pin.sym} 2320 2180 0 0 {name=l63 lab=on_n}
C {lab_pin.sym} 2520 2180 0 0 {name=l64 lab=chop_buf}
C {lab_wire.sym} 2820 2000 0 0 {name=l65 lab=mgs1_stack}
C {lab_pin.sym} 3080 2120 0 1 {name=l66 lab=steer_1}
C {lab_pin.sym} 2780 1940 0 0 {name=l67 lab=on_n}
C {lab_pin.sym} 2780 2060 0 0 {name=l68 lab=chop_n}
C {lab_pin.sym} 2780 2180 0 0 {name=l69 lab=on_n}
C {lab_pin.sym} 2980 2180 0 0 {name=l70 lab=chop_n}
C {lab_pin.sym} 360 2660 0 0 {name=l71 lab=sign_n}
C {lab_pin.sym} 520 2660 0 1 {name=l72 lab=sign_buf}
C {lab_pin.sym} 860 2660 0 1 {name=l73 lab=trim0_n}
C {lab_wire.sym} 1100 2600 0 0 {name=l74 lab=mgtp0_stack}
C {lab_pin.sym} 1360 2720 0 1 {name=l75 lab=trim0_p}
C {lab_pin.sym} 1060 2540 0 0 {name=l76 lab=trim0_n}
C {lab_pin.sym} 1060 2660 0 0 {name=l77 lab=sign_buf}
C {lab_pin.sym} 1060 2780 0 0 {name=l78 lab=trim0_n}
C {lab_pin.sym} 1260 2780 0 0 {name=l79 lab=sign_buf}
C {lab_wire.sym} 1560 2600 0 0 {name=l80 lab=mgtm0_stack}
C {lab_pin.sym} 1820 2720 0 1 {name=l81 lab=trim0_m}
C {lab_pin.sym} 1520 2540 0 0 {name=l82 lab=trim0_n}
C {lab_pin.sym} 1520 2660 0 0 {name=l83 lab=sign_n}
C {lab_pin.sym} 1520 2780 0 0 {name=l84 lab=trim0_n}
C {lab_pin.sym} 1720 2780 0 0 {name=l85 lab=sign_n}
C {lab_pin.sym} 2120 2660 0 1 {name=l86 lab=trim1_n}
C {lab_wire.sym} 2360 2600 0 0 {name=l87 lab=mgtp1_stack}
C {lab_pin.sym} 2620 2720 0 1 {name=l88 lab=trim1_p}
C {lab_pin.sym} 2320 2540 0 0 {name=l89 lab=trim1_n}
C {lab_pin.sym} 2320 2660 0 0 {name=l90 lab=sign_buf}
C {lab_pin.sym} 2320 2780 0 0 {name=l91 lab=trim1_n}
C {lab_pin.sym} 2520 2780 0 0 {name=l92 lab=sign_buf}
C {lab_wire.sym} 2820 2600 0 0 {name=l93 lab=mgtm1_stack}
C {lab_pin.sym} 3080 2720 0 1 {name=l94 lab=trim1_m}
C {lab_pin.sym} 2780 2540 0 0 {name=l95 lab=trim1_n}
C {lab_pin.sym} 2780 2660 0 0 {name=l96 lab=sign_n}
C {lab_pin.sym} 2780 2780 0 0 {name=l97 lab=trim1_n}
C {lab_pin.sym} 2980 2780 0 0 {name=l98 lab=sign_n}
C {lab_pin.sym} 220 3260 0 1 {name=l99 lab=trim2_n}
C {lab_wire.sym} 460 3200 0 0 {name=l100 lab=mgtp2_stack}
C {lab_pin.sym} 720 3320 0 1 {name=l101 lab=trim2_p}
C {lab_pin.sym} 420 3140 0 0 {name=l102 lab=trim2_n}
C {lab_pin.sym} 420 3260 0 0 {name=l103 lab=sign_buf}
C {lab_pin.sym} 420 3380 0 0 {name=l104 lab=trim2_n}
C {lab_pin.sym} 620 3380 0 0 {name=l105 lab=sign_buf}
C {lab_wire.sym} 920 3200 0 0 {name=l106 lab=mgtm2_stack}
C {lab_pin.sym} 1180 3320 0 1 {name=l107 lab=trim2_m}
C {lab_pin.sym} 880 3140 0 0 {name=l108 lab=trim2_n}
C {lab_pin.sym} 880 3260 0 0 {name=l109 lab=sign_n}
C {lab_pin.sym} 880 3380 0 0 {name=l110 lab=trim2_n}
C {lab_pin.sym} 1080 3380 0 0 {name=l111 lab=sign_n}
C {lab_pin.sym} 1480 3260 0 1 {name=l112 lab=trim3_n}
C {lab_wire.sym} 1720 3200 0 0 {name=l113 lab=mgtp3_stack}
C {lab_pin.sym} 1980 3320 0 1 {name=l114 lab=trim3_p}
C {lab_pin.sym} 1680 3140 0 0 {name=l115 lab=trim3_n}
C {lab_pin.sym} 1680 3260 0 0 {name=l116 lab=sign_buf}
C {lab_pin.sym} 1680 3380 0 0 {name=l117 lab=trim3_n}
C {lab_pin.sym} 1880 3380 0 0 {name=l118 lab=sign_buf}
C {lab_wire.sym} 2180 3200 0 0 {name=l119 lab=mgtm3_stack}
C {lab_pin.sym} 2440 3320 0 1 {name=l120 lab=trim3_m}
C {lab_pin.sym} 2140 3140 0 0 {name=l121 lab=trim3_n}
C {lab_pin.sym} 2140 3260 0 0 {name=l122 lab=sign_n}
C {lab_pin.sym} 2140 3380 0 0 {name=l123 lab=trim3_n}
C {lab_pin.sym} 2340 3380 0 0 {name=l124 lab=sign_n}
C {lab_pin.sym} 60 1860 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 60 2260 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 60 2460 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 60 2860 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 60 3060 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 60 3460 0 0 {name=l130 lab=vss}
