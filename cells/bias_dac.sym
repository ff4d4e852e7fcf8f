v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=iref dir=in}
L 4 -80 20 -60 20 {}
T {iref} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=code4 dir=in}
L 4 -80 40 -60 40 {}
T {code4} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=code3 dir=in}
L 4 -80 60 -60 60 {}
T {code3} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=code2 dir=in}
L 4 -80 80 -60 80 {}
T {code2} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=code1 dir=in}
L 4 -80 100 -60 100 {}
T {code1} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=code0 dir=in}
L 4 -80 120 -60 120 {}
T {code0} -55 115 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbias dir=inout}
L 4 60 0 80 0 {}
T {vbias} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vpref dir=inout}
L 4 60 20 80 20 {}
T {vpref} 55 15 0 1 0.15 0.15 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
