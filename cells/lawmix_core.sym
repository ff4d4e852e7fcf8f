v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 460 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=iref dir=in}
L 4 -80 20 -60 20 {}
T {iref} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rf_in dir=in}
L 4 -80 40 -60 40 {}
T {rf_in} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=lo_p dir=in}
L 4 -80 60 -60 60 {}
T {lo_p} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=lo_n dir=in}
L 4 -80 80 -60 80 {}
T {lo_n} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vlocm dir=in}
L 4 -80 100 -60 100 {}
T {vlocm} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vcas dir=in}
L 4 -80 120 -60 120 {}
T {vcas} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=code4 dir=in}
L 4 -80 140 -60 140 {}
T {code4} -55 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=code3 dir=in}
L 4 -80 160 -60 160 {}
T {code3} -55 155 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=code2 dir=in}
L 4 -80 180 -60 180 {}
T {code2} -55 175 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=code1 dir=in}
L 4 -80 200 -60 200 {}
T {code1} -55 195 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=code0 dir=in}
L 4 -80 220 -60 220 {}
T {code0} -55 215 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=trim4 dir=in}
L 4 -80 240 -60 240 {}
T {trim4} -55 235 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=trim3 dir=in}
L 4 -80 260 -60 260 {}
T {trim3} -55 255 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=trim2 dir=in}
L 4 -80 280 -60 280 {}
T {trim2} -55 275 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=trim1 dir=in}
L 4 -80 300 -60 300 {}
T {trim1} -55 295 0 0 0.15 0.15 {}
B 5 -82.5 317.5 -77.5 322.5 {name=trim0 dir=in}
L 4 -80 320 -60 320 {}
T {trim0} -55 315 0 0 0.15 0.15 {}
B 5 -82.5 337.5 -77.5 342.5 {name=chop dir=in}
L 4 -80 340 -60 340 {}
T {chop} -55 335 0 0 0.15 0.15 {}
B 5 -82.5 357.5 -77.5 362.5 {name=step_on dir=in}
L 4 -80 360 -60 360 {}
T {step_on} -55 355 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=rf_a dir=inout}
L 4 60 0 80 0 {}
T {rf_a} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=rf_1 dir=inout}
L 4 60 20 80 20 {}
T {rf_1} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=rf_2 dir=inout}
L 4 60 40 80 40 {}
T {rf_2} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=rf_b dir=inout}
L 4 60 60 80 60 {}
T {rf_b} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=lo_ap dir=inout}
L 4 60 80 80 80 {}
T {lo_ap} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=lo_an dir=inout}
L 4 60 100 80 100 {}
T {lo_an} 55 95 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=lo_1p dir=inout}
L 4 60 120 80 120 {}
T {lo_1p} 55 115 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=lo_1n dir=inout}
L 4 60 140 80 140 {}
T {lo_1n} 55 135 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=lo_2p dir=inout}
L 4 60 160 80 160 {}
T {lo_2p} 55 155 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=lo_2n dir=inout}
L 4 60 180 80 180 {}
T {lo_2n} 55 175 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=lo_bp dir=inout}
L 4 60 200 80 200 {}
T {lo_bp} 55 195 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=lo_bn dir=inout}
L 4 60 220 80 220 {}
T {lo_bn} 55 215 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=if_ap dir=inout}
L 4 60 240 80 240 {}
T {if_ap} 55 235 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=if_an dir=inout}
L 4 60 260 80 260 {}
T {if_an} 55 255 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=if_1p dir=inout}
L 4 60 280 80 280 {}
T {if_1p} 55 275 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=if_1n dir=inout}
L 4 60 300 80 300 {}
T {if_1n} 55 295 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=if_2p dir=inout}
L 4 60 320 80 320 {}
T {if_2p} 55 315 0 1 0.15 0.15 {}
B 5 77.5 337.5 82.5 342.5 {name=if_2n dir=inout}
L 4 60 340 80 340 {}
T {if_2n} 55 335 0 1 0.15 0.15 {}
B 5 77.5 357.5 82.5 362.5 {name=if_p dir=inout}
L 4 60 360 80 360 {}
T {if_p} 55 355 0 1 0.15 0.15 {}
B 5 77.5 377.5 82.5 382.5 {name=if_n dir=inout}
L 4 60 380 80 380 {}
T {if_n} 55 375 0 1 0.15 0.15 {}
B 5 77.5 397.5 82.5 402.5 {name=sense_p dir=inout}
L 4 60 400 80 400 {}
T {sense_p} 55 395 0 1 0.15 0.15 {}
B 5 77.5 417.5 82.5 422.5 {name=sense_n dir=inout}
L 4 60 420 80 420 {}
T {sense_n} 55 415 0 1 0.15 0.15 {}
B 5 -2.5 477.5 2.5 482.5 {name=vss dir=inout}
L 4 0 460 0 480 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
