v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -800 0 0 {name=p_iref lab=iref}
C {ipin.sym} -1400 -780 0 0 {name=p_rf_in lab=rf_in}
C {ipin.sym} -1400 -760 0 0 {name=p_lo_p lab=lo_p}
C {ipin.sym} -1400 -740 0 0 {name=p_lo_n lab=lo_n}
C {ipin.sym} -1400 -720 0 0 {name=p_vlocm lab=vlocm}
C {ipin.sym} -1400 -700 0 0 {name=p_vcas lab=vcas}
C {ipin.sym} -1400 -680 0 0 {name=p_code4 lab=code4}
C {ipin.sym} -1400 -660 0 0 {name=p_code3 lab=code3}
C {ipin.sym} -1400 -640 0 0 {name=p_code2 lab=code2}
C {ipin.sym} -1400 -620 0 0 {name=p_code1 lab=code1}
C {ipin.sym} -1400 -600 0 0 {name=p_code0 lab=code0}
C {ipin.sym} -1400 -580 0 0 {name=p_trim4 lab=trim4}
C {ipin.sym} -1400 -560 0 0 {name=p_trim3 lab=trim3}
C {ipin.sym} -1400 -540 0 0 {name=p_trim2 lab=trim2}
C {ipin.sym} -1400 -520 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} -1400 -500 0 0 {name=p_trim0 lab=trim0}
C {ipin.sym} -1400 -480 0 0 {name=p_chop lab=chop}
C {ipin.sym} -1400 -460 0 0 {name=p_step_on lab=step_on}
C {iopin.sym} -1200 -440 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1200 -420 0 0 {name=p_rf_a lab=rf_a}
C {iopin.sym} -1200 -400 0 0 {name=p_rf_1 lab=rf_1}
C {iopin.sym} -1200 -380 0 0 {name=p_rf_2 lab=rf_2}
C {iopin.sym} -1200 -360 0 0 {name=p_rf_b lab=rf_b}
C {iopin.sym} -1200 -340 0 0 {name=p_lo_ap lab=lo_ap}
C {iopin.sym} -1200 -320 0 0 {name=p_lo_an lab=lo_an}
C {iopin.sym} -1200 -300 0 0 {name=p_lo_1p lab=lo_1p}
C {iopin.sym} -1200 -280 0 0 {name=p_lo_1n lab=lo_1n}
C {iopin.sym} -1200 -260 0 0 {name=p_lo_2p lab=lo_2p}
C {iopin.sym} -1200 -240 0 0 {name=p_lo_2n lab=lo_2n}
C {iopin.sym} -1200 -220 0 0 {name=p_lo_bp lab=lo_bp}
C {iopin.sym} -1200 -200 0 0 {name=p_lo_bn lab=lo_bn}
C {iopin.sym} -1200 -180 0 0 {name=p_if_ap lab=if_ap}
C {iopin.sym} -1200 -160 0 0 {name=p_if_an lab=if_an}
C {iopin.sym} -1200 -140 0 0 {name=p_if_1p lab=if_1p}
C {iopin.sym} -1200 -120 0 0 {name=p_if_1n lab=if_1n}
C {iopin.sym} -1200 -100 0 0 {name=p_if_2p lab=if_2p}
C {iopin.sym} -1200 -80 0 0 {name=p_if_2n lab=if_2n}
C {iopin.sym} -1200 -60 0 0 {name=p_if_p lab=if_p}
C {iopin.sym} -1200 -40 0 0 {name=p_if_n lab=if_n}
C {iopin.sym} -1200 -20 0 0 {name=p_sense_p lab=sense_p}
C {iopin.sym} -1200 0 0 0 {name=p_sense_n lab=sense_n}
C {iopin.sym} -1200 20 0 0 {name=p_vss lab=vss}
T {mixer cells} -800 -900 0 0 0.3 0.3 {}
C {mixer_cell.sym} -800 -800 0 0 {name=xcell1}
C {lab_pin.sym} -880 -800 0 0 {name=l1 lab=rf_1}
C {lab_pin.sym} -880 -780 0 0 {name=l2 lab=lo_1p}
C {lab_pin.sym} -880 -760 0 0 {name=l3 lab=lo_1n}
C {lab_pin.sym} -720 -800 0 1 {name=l4 lab=if_1p}
C {lab_pin.sym} -720 -780 0 1 {name=l5 lab=if_1n}
C {lab_pin.sym} -800 -700 0 0 {name=l6 lab=vss}
C {mixer_cell.sym} -400 -800 0 0 {name=xcell2}
C {lab_pin.sym} -480 -800 0 0 {name=l7 lab=rf_2}
C {lab_pin.sym} -480 -780 0 0 {name=l8 lab=lo_2p}
C {lab_pin.sym} -480 -760 0 0 {name=l9 lab=lo_2n}
C {lab_pin.sym} -320 -800 0 1 {name=l10 lab=if_2p}
C {lab_pin.sym} -320 -780 0 1 {name=l11 lab=if_2n}
C {lab_pin.sym} -400 -700 0 0 {name=l12 lab=vss}
T {DC blocks} -800 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -800 -450 0 0 {name=Cdc_rf_a_a model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 -480 0 0 {name=l13 lab=rf_a}
C {lab_pin.sym} -800 -420 0 0 {name=l14 lab=rf_in}
T {5 pF, two make 10 pF under the 8 pF cell limit} -770 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -640 -450 0 0 {name=Cdc_rf_a_b model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 -480 0 0 {name=l15 lab=rf_a}
C {lab_pin.sym} -640 -420 0 0 {name=l16 lab=rf_in}
C {sg13g2_pr/cap_cmim.sym} -480 -450 0 0 {name=Cdc_lo_ap_a model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -480 -480 0 0 {name=l17 lab=lo_ap}
C {lab_pin.sym} -480 -420 0 0 {name=l18 lab=lo_p}
C {sg13g2_pr/cap_cmim.sym} -320 -450 0 0 {name=Cdc_lo_ap_b model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -320 -480 0 0 {name=l19 lab=lo_ap}
C {lab_pin.sym} -320 -420 0 0 {name=l20 lab=lo_p}
C {sg13g2_pr/cap_cmim.sym} -160 -450 0 0 {name=Cdc_lo_an_a model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -160 -480 0 0 {name=l21 lab=lo_an}
C {lab_pin.sym} -160 -420 0 0 {name=l22 lab=lo_n}
C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=Cdc_lo_an_b model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -480 0 0 {name=l23 lab=lo_an}
C {lab_pin.sym} 0 -420 0 0 {name=l24 lab=lo_n}
T {terminations} -800 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -800 -200 0 0 {name=Rt_rf w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -230 0 0 {name=l25 lab=rf_b}
C {lab_pin.sym} -800 -170 0 0 {name=l26 lab=vrf}
T {50.0 ohm at tt by .op with 2 x 3.5 ohm of contact, 10 um wide for 4 mA of IF current} -770 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -640 -200 0 0 {name=Rt_lobp w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -640 -230 0 0 {name=l27 lab=lo_bp}
C {lab_pin.sym} -640 -170 0 0 {name=l28 lab=vlocm}
C {sg13g2_pr/rppd.sym} -480 -200 0 0 {name=Rt_lobn w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -230 0 0 {name=l29 lab=lo_bn}
C {lab_pin.sym} -480 -170 0 0 {name=l30 lab=vlocm}
C {sg13g2_pr/rppd.sym} -320 -200 0 0 {name=Rt_ifap w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -320 -230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -320 -170 0 0 {name=l32 lab=if_ap}
C {sg13g2_pr/rppd.sym} -160 -200 0 0 {name=Rt_ifan w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -160 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -160 -170 0 0 {name=l34 lab=if_an}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=Rt_ifp w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l36 lab=if_p}
C {sg13g2_pr/rppd.sym} 160 -200 0 0 {name=Rt_ifn w=10e-6 l=1.655e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 160 -170 0 0 {name=l38 lab=if_n}
T {RF line bias} -800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -800 40 0 0 {name=Cvrf_a model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 10 0 0 {name=l39 lab=vrf}
C {lab_pin.sym} -800 70 0 0 {name=l40 lab=vss}
T {10 pF with its twin} -770 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -640 40 0 0 {name=Cvrf_b model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -640 10 0 0 {name=l41 lab=vrf}
C {lab_pin.sym} -640 70 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} -480 40 0 0 {name=Riso w=1e-6 l=116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 10 0 0 {name=l43 lab=vbias}
C {lab_pin.sym} -480 70 0 0 {name=l44 lab=vrf}
T {30 kohm so that a code step draws little current from vbias while vrf lags by 300 ns} -450 30 0 0 0.2 0.2 {}
T {tap padding} -800 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -800 300 0 0 {name=Cpad_rf_1 model=cap_cmim w=9.95e-6 l=9.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -800 270 0 0 {name=l45 lab=rf_1}
C {lab_pin.sym} -800 330 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -680 300 0 0 {name=Cpad_rf_2 model=cap_cmim w=9.11e-6 l=9.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -680 270 0 0 {name=l47 lab=rf_2}
C {lab_pin.sym} -680 330 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 300 0 0 {name=Cpad_lo_1p model=cap_cmim w=13.15e-6 l=13.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -560 270 0 0 {name=l49 lab=lo_1p}
C {lab_pin.sym} -560 330 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -440 300 0 0 {name=Cpad_lo_1n model=cap_cmim w=13.15e-6 l=13.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -440 270 0 0 {name=l51 lab=lo_1n}
C {lab_pin.sym} -440 330 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -320 300 0 0 {name=Cpad_lo_2p model=cap_cmim w=12.88e-6 l=12.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -320 270 0 0 {name=l53 lab=lo_2p}
C {lab_pin.sym} -320 330 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 300 0 0 {name=Cpad_lo_2n model=cap_cmim w=12.88e-6 l=12.88e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l55 lab=lo_2n}
C {lab_pin.sym} -200 330 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -80 300 0 0 {name=Cpad_if_1p model=cap_cmim w=12.66e-6 l=12.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 270 0 0 {name=l57 lab=if_1p}
C {lab_pin.sym} -80 330 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 40 300 0 0 {name=Cpad_if_1n model=cap_cmim w=12.66e-6 l=12.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 270 0 0 {name=l59 lab=if_1n}
C {lab_pin.sym} 40 330 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 160 300 0 0 {name=Cpad_if_2p model=cap_cmim w=11.18e-6 l=11.18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 270 0 0 {name=l61 lab=if_2p}
C {lab_pin.sym} 160 330 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 300 0 0 {name=Cpad_if_2n model=cap_cmim w=11.18e-6 l=11.18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 270 0 0 {name=l63 lab=if_2n}
C {lab_pin.sym} 280 330 0 0 {name=l64 lab=vss}
T {Padding brings each tap to 424 fF at tt in operation on the extracted core (LO
7 dBm at 4.5 GHz, RF -20 dBm at 5.05 GHz, IF read at 0.5 GHz, calibrated code 11),
read by the lines bench from the tap current over its voltage at the line's own
fundamental, LO and IF differentially. Before this trim the extracted taps read
352 and 351 fF (RF), 402 and 389 fF (LO) and 473 and 435 fF (IF). The drawn tail
node is heavier than the schematic's, which takes Miller charge off the RF taps,
and the IF taps carry about 67 fF of route each. The two cells differ because the
LO phase at each cell moves its Miller charge. Remeasure whenever the cell, the
wiring or the layout changes} -800 380 0 0 0.2 0.2 {}
T {bias DAC and replica} 600 -900 0 0 0.3 0.3 {}
C {bias_dac.sym} 700 -800 0 0 {name=xdac}
C {lab_pin.sym} 620 -800 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 620 -780 0 0 {name=l108 lab=iref}
C {lab_pin.sym} 620 -760 0 0 {name=l109 lab=code4}
C {lab_pin.sym} 620 -740 0 0 {name=l110 lab=code3}
C {lab_pin.sym} 620 -720 0 0 {name=l111 lab=code2}
C {lab_pin.sym} 620 -700 0 0 {name=l112 lab=code1}
C {lab_pin.sym} 620 -680 0 0 {name=l113 lab=code0}
C {lab_pin.sym} 780 -800 0 1 {name=l114 lab=vbias}
C {lab_pin.sym} 780 -780 0 1 {name=l115 lab=vpref}
C {lab_pin.sym} 700 -620 0 0 {name=l116 lab=vss}
C {replica.sym} 1100 -800 0 0 {name=xreplica}
C {lab_pin.sym} 1020 -800 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 -780 0 0 {name=l118 lab=vbias}
C {lab_pin.sym} 1020 -760 0 0 {name=l119 lab=vpref}
C {lab_pin.sym} 1020 -740 0 0 {name=l120 lab=vcas}
C {lab_pin.sym} 1020 -720 0 0 {name=l121 lab=step_on}
C {lab_pin.sym} 1020 -700 0 0 {name=l122 lab=chop}
C {lab_pin.sym} 1020 -680 0 0 {name=l123 lab=trim4}
C {lab_pin.sym} 1020 -660 0 0 {name=l124 lab=trim3}
C {lab_pin.sym} 1020 -640 0 0 {name=l125 lab=trim2}
C {lab_pin.sym} 1020 -620 0 0 {name=l126 lab=trim1}
C {lab_pin.sym} 1020 -600 0 0 {name=l127 lab=trim0}
C {lab_pin.sym} 1180 -800 0 1 {name=l128 lab=sense_p}
C {lab_pin.sym} 1180 -780 0 1 {name=l129 lab=sense_n}
C {lab_pin.sym} 1100 -540 0 0 {name=l130 lab=vss}
