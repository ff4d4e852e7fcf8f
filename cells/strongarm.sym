v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=in}
L 4 -80 20 -60 20 {}
T {inp} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
L 4 -80 40 -60 40 {}
T {inn} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=clk dir=in}
L 4 -80 60 -60 60 {}
T {clk} -55 55 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=inout}
L 4 60 0 80 0 {}
T {q} 55 -5 0 1 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
