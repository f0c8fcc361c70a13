v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 10 -50 20 {}
L 4 -50 20 -60 30 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {d} -55 -27 0 0 0.2 0.2 {}
T {clk} -45 13 0 0 0.2 0.2 {}
T {q} 45 -7 0 0 0.2 0.2 {}
T {vdda} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
