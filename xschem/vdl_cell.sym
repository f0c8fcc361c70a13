v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in sim_pinnumber=1}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=vdda dir=inout sim_pinnumber=5}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout sim_pinnumber=6}
T {in} -75 -46 0 0 0.2 0.2 {}
T {out} 75 -46 0 1 0.2 0.2 {}
T {vbn} -75 -6 0 0 0.2 0.2 {}
T {vbp} -75 14 0 0 0.2 0.2 {}
T {vdda} -75 34 0 0 0.2 0.2 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
