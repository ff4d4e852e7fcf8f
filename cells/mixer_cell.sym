v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf dir=in}
L 4 -80 0 -60 0 {}
T {rf} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=lop dir=in}
L 4 -80 20 -60 20 {}
T {lop} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=lon dir=in}
L 4 -80 40 -60 40 {}
T {lon} -55 35 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=ifp dir=inout}
L 4 60 0 80 0 {}
T {ifp} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=ifn dir=inout}
L 4 60 20 80 20 {}
T {ifn} 55 15 0 1 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
