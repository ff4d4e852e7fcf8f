v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 240 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbias dir=in}
L 4 -80 20 -60 20 {}
T {vbias} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vpref dir=in}
L 4 -80 40 -60 40 {}
T {vpref} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcas dir=in}
L 4 -80 60 -60 60 {}
T {vcas} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=step_on dir=in}
L 4 -80 80 -60 80 {}
T {step_on} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=chop dir=in}
L 4 -80 100 -60 100 {}
T {chop} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=trim4 dir=in}
L 4 -80 120 -60 120 {}
T {trim4} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=trim3 dir=in}
L 4 -80 140 -60 140 {}
T {trim3} -55 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=trim2 dir=in}
L 4 -80 160 -60 160 {}
T {trim2} -55 155 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=trim1 dir=in}
L 4 -80 180 -60 180 {}
T {trim1} -55 175 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim0 dir=in}
L 4 -80 200 -60 200 {}
T {trim0} -55 195 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=sense_p dir=inout}
L 4 60 0 80 0 {}
T {sense_p} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=sense_n dir=inout}
L 4 60 20 80 20 {}
T {sense_n} 55 15 0 1 0.15 0.15 {}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
L 4 0 240 0 260 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
