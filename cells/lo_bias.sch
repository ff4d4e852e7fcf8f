v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lo_bias: rppd string, vcas = 0.975 vdd, vlocm = 0.92 vdd by .op at tt, about 0.15 mA at 1.2 V} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 0 0 0 {name=p2 lab=vlocm}
C {iopin.sym} 520 0 0 0 {name=p3 lab=vcas}
C {iopin.sym} 780 0 0 0 {name=p4 lab=vss}
T {divider} -60 90 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RTOP w=2u l=1.275u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=vcas}
T {200 ohm, vdd to vcas, 35 ohm of it in the heads} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RMID w=2u l=2.815u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l7 lab=vcas}
C {lab_pin.sym} 260 230 0 0 {name=l8 lab=vlocm}
T {400 ohm, vcas to vlocm} 290 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RBOT w=2u l=55.281u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l9 lab=vlocm}
C {lab_pin.sym} 520 230 0 0 {name=l10 lab=vss}
T {7200 ohm, vlocm to vss} 550 240 0 0 0.15 0.15 {}
T {decoupling} -60 290 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CLO1 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l11 lab=vlocm}
C {lab_pin.sym} 0 430 0 0 {name=l12 lab=vss}
T {6 pF each, 24 pF in all. The LO terminations return here, and with
only 2.7 pF a single-ended LO current saw 59 ohm at 1 GHz.} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 400 0 0 {name=CLO2 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=l13 lab=vlocm}
C {lab_pin.sym} 260 430 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 400 0 0 {name=CLO3 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l15 lab=vlocm}
C {lab_pin.sym} 520 430 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=CLO4 model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l17 lab=vlocm}
C {lab_pin.sym} 780 430 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=CCAS model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l19 lab=vcas}
C {lab_pin.sym} 1040 430 0 0 {name=l20 lab=vss}
T {0.34 pF, holds the cascode gates at chop} 1070 440 0 0 0.15 0.15 {}
