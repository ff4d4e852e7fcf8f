v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p_vdd lab=vdd}
C {ipin.sym} -600 -360 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p_inn lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p_clk lab=clk}
C {iopin.sym} -600 -240 0 0 {name=p_q lab=q}
C {iopin.sym} -600 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 30 0 1 {name=l2 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -620 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} -580 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small first stage keeps the clk load low} -540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 120 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 90 0 1 {name=l5 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -580 150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 120 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} -580 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half of M20 for even edges} -540 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=M22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 330 0 1 {name=l10 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -620 300 0 0 {name=l11 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -580 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {fanout of three} -540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 420 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 390 0 1 {name=l13 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -580 450 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 420 0 0 {name=l15 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -580 420 0 1 {name=l16 sig_type=std_logic lab=vss}
T {half of M22} -540 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=M24 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 570 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 630 0 1 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} -620 600 0 0 {name=l19 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -580 600 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives the tail and four reset gates} -540 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 720 0 0 {name=M25 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 690 0 1 {name=l21 sig_type=std_logic lab=en}
C {lab_pin.sym} -580 750 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 720 0 0 {name=l23 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -580 720 0 1 {name=l24 sig_type=std_logic lab=vss}
T {half of M24} -540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -750 650 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -750 620 0 1 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} -750 680 0 1 {name=l26 sig_type=std_logic lab=vss}
T {en route} -720 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l28 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -300 0 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -300 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {pulls outp to vdd while clk is high} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l32 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 -300 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {matches M7} 360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l36 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 700 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 700 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {pulls dp to vdd, so no charge carries over} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 730 0 1 {name=l40 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 700 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 700 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {matches M9} 360 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M5 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l44 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 -120 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 -120 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {long L for matching} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M6 l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -90 0 1 {name=l48 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 -120 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -120 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {matches M5} 360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 90 0 1 {name=l52 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 60 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 60 0 1 {name=l54 sig_type=std_logic lab=vss}
T {long L for matching} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 90 0 1 {name=l56 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 60 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 60 0 1 {name=l58 sig_type=std_logic lab=vss}
T {matches M3} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l59 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 270 0 1 {name=l60 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 240 0 0 {name=l61 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 240 0 1 {name=l62 sig_type=std_logic lab=vss}
T {WL = 8 um2 for 1.95 mV pair sigma, wide for high gm/Id} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=M2 l=0.2u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l63 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 270 0 1 {name=l64 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 240 0 0 {name=l65 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 240 0 1 {name=l66 sig_type=std_logic lab=vss}
T {matches M1} 360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 420 0 0 {name=M0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 390 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170 450 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 420 0 0 {name=l69 sig_type=std_logic lab=en}
C {lab_pin.sym} 170 420 0 1 {name=l70 sig_type=std_logic lab=vss}
T {weak tail keeps the pair at high gm/Id, so latch offsets are divided by about 4} 210 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 -60 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -150 -90 0 1 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} -150 -30 0 1 {name=l72 sig_type=std_logic lab=vss}
T {wire, matched} -120 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -60 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 -30 0 1 {name=l74 sig_type=std_logic lab=vss}
T {wire, matched} 530 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -300 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -330 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -270 0 1 {name=l76 sig_type=std_logic lab=setn}
C {lab_pin.sym} 630 -300 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 670 -300 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {equal loads on outp and outn, else the q state skews the trip} 710 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -150 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -180 0 1 {name=l79 sig_type=std_logic lab=setn}
C {lab_pin.sym} 670 -120 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 630 -150 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 670 -150 0 1 {name=l82 sig_type=std_logic lab=vss}
T {small, drives one latch input} 710 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 250 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 220 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 280 0 1 {name=l84 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 630 250 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 670 250 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {matches M26} 710 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 400 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 370 0 1 {name=l87 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 670 430 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 630 400 0 0 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 670 400 0 1 {name=l90 sig_type=std_logic lab=vss}
T {matches M27} 710 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l92 sig_type=std_logic lab=s1}
C {lab_pin.sym} 880 -300 0 0 {name=l93 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 920 -300 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {SR latch holds q through reset} 960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l95 sig_type=std_logic lab=s1}
C {lab_pin.sym} 920 -120 0 1 {name=l96 sig_type=std_logic lab=q}
C {lab_pin.sym} 880 -150 0 0 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 -150 0 1 {name=l98 sig_type=std_logic lab=vdd}
T {stacked PMOS at twice the NMOS width} 960 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -150 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -180 0 1 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 1170 -120 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 -150 0 0 {name=l101 sig_type=std_logic lab=rstn}
C {lab_pin.sym} 1170 -150 0 1 {name=l102 sig_type=std_logic lab=vss}
T {small NMOS} 1210 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 1 {name=l103 sig_type=std_logic lab=q}
C {lab_pin.sym} 1170 30 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 0 0 0 {name=l105 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1170 0 0 1 {name=l106 sig_type=std_logic lab=vss}
T {small NMOS} 1210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 280 0 1 {name=l108 sig_type=std_logic lab=s2}
C {lab_pin.sym} 880 250 0 0 {name=l109 sig_type=std_logic lab=setn}
C {lab_pin.sym} 920 250 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {matches M11} 960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l111 sig_type=std_logic lab=s2}
C {lab_pin.sym} 920 430 0 1 {name=l112 sig_type=std_logic lab=qb}
C {lab_pin.sym} 880 400 0 0 {name=l113 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 400 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {matches M12} 960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 370 0 1 {name=l115 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1170 430 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 400 0 0 {name=l117 sig_type=std_logic lab=setn}
C {lab_pin.sym} 1170 400 0 1 {name=l118 sig_type=std_logic lab=vss}
T {matches M13} 1210 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 550 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 520 0 1 {name=l119 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1170 580 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 550 0 0 {name=l121 sig_type=std_logic lab=q}
C {lab_pin.sym} 1170 550 0 1 {name=l122 sig_type=std_logic lab=vss}
T {matches M14} 1210 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 1 {name=l123 sig_type=std_logic lab=q}
C {lab_pin.sym} 1350 30 0 1 {name=l124 sig_type=std_logic lab=vss}
T {q route to the logic} 1380 -10 0 0 0.2 0.2 {}
T {StrongARM latch, evaluates on the falling edge of clk} -600 -560 0 0 0.4 0.4 {}
T {q = 1 when v(inp) > v(inn) at the strobe} -600 -510 0 0 0.3 0.3 {}
