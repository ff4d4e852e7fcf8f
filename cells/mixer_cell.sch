v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {switch pair} -160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M2 l=0.13u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=p1 lab=ifp}
C {lab_pin.sym} -120 0 0 0 {name=p2 lab=lop}
C {lab_pin.sym} -80 30 0 0 {name=p3 lab=tail}
C {lab_pin.sym} -80 0 0 1 {name=p4 lab=vss}
T {150 um holds the tail drain mean at 0.51 V with the LO on at ss_hot} -160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3 l=0.13u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=p5 lab=ifn}
C {lab_pin.sym} 80 0 0 0 {name=p6 lab=lon}
C {lab_pin.sym} 120 30 0 0 {name=p7 lab=tail}
C {lab_pin.sym} 120 0 0 1 {name=p8 lab=vss}
T {matches M2} 140 50 0 0 0.2 0.2 {}
T {tail} -40 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=192u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p9 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=p10 lab=rf}
C {lab_pin.sym} 20 230 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=p12 lab=vss}
T {192 um reaches 48 mS with the LO on at ss_hot near 6.6 mA. A 128 um tail
under 100 um switches peaked at 43.5 mS there, its drain out of saturation.
Gate area is capped by the RF line cutoff. The replica units (tail/32 plus 4%),
the DAC's mirror diode (tail/12), the line padding and the tail copy in
benches/replica_sweep.sp follow this size.} 40 250 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p20 lab=rf}
C {ipin.sym} -300 -80 0 0 {name=p21 lab=lop}
C {ipin.sym} -300 -60 0 0 {name=p22 lab=lon}
C {iopin.sym} -300 -40 0 0 {name=p23 lab=ifp}
C {iopin.sym} -300 -20 0 0 {name=p24 lab=ifn}
C {iopin.sym} -300 0 0 0 {name=p25 lab=vss}
