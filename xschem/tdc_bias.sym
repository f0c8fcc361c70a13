v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 -100 200 100 200 {}
L 4 -100 -200 -100 200 {}
L 4 100 -200 100 200 {}
L 4 -120 -180 -100 -180 {}
L 4 -120 -140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -180 120 -180 {}
L 4 100 -140 120 -140 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 -120 160 -100 160 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=iref dir=in sim_pinnumber=1}
B 5 -122.5 -142.5 -117.5 -137.5 {name=trim_s[3] dir=in sim_pinnumber=2}
B 5 -122.5 -122.5 -117.5 -117.5 {name=trim_s[2] dir=in sim_pinnumber=3}
B 5 -122.5 -102.5 -117.5 -97.5 {name=trim_s[1] dir=in sim_pinnumber=4}
B 5 -122.5 -82.5 -117.5 -77.5 {name=trim_s[0] dir=in sim_pinnumber=5}
B 5 -122.5 -42.5 -117.5 -37.5 {name=trim_p[3] dir=in sim_pinnumber=6}
B 5 -122.5 -22.5 -117.5 -17.5 {name=trim_p[2] dir=in sim_pinnumber=7}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim_p[1] dir=in sim_pinnumber=8}
B 5 -122.5 17.5 -117.5 22.5 {name=trim_p[0] dir=in sim_pinnumber=9}
B 5 117.5 -182.5 122.5 -177.5 {name=vbn_s dir=out sim_pinnumber=10}
B 5 117.5 -142.5 122.5 -137.5 {name=vbp_s dir=out sim_pinnumber=11}
B 5 117.5 -102.5 122.5 -97.5 {name=vbn_p dir=out sim_pinnumber=12}
B 5 117.5 -62.5 122.5 -57.5 {name=vbp_p dir=out sim_pinnumber=13}
B 5 -122.5 157.5 -117.5 162.5 {name=vdda dir=inout sim_pinnumber=14}
B 5 -122.5 177.5 -117.5 182.5 {name=vss dir=inout sim_pinnumber=15}
T {iref} -95 -186 0 0 0.2 0.2 {}
T {trim_s[3]} -95 -146 0 0 0.2 0.2 {}
T {trim_s[2]} -95 -126 0 0 0.2 0.2 {}
T {trim_s[1]} -95 -106 0 0 0.2 0.2 {}
T {trim_s[0]} -95 -86 0 0 0.2 0.2 {}
T {trim_p[3]} -95 -46 0 0 0.2 0.2 {}
T {trim_p[2]} -95 -26 0 0 0.2 0.2 {}
T {trim_p[1]} -95 -6 0 0 0.2 0.2 {}
T {trim_p[0]} -95 14 0 0 0.2 0.2 {}
T {vbn_s} 95 -186 0 1 0.2 0.2 {}
T {vbp_s} 95 -146 0 1 0.2 0.2 {}
T {vbn_p} 95 -106 0 1 0.2 0.2 {}
T {vbp_p} 95 -66 0 1 0.2 0.2 {}
T {vdda} -95 154 0 0 0.2 0.2 {}
T {vss} -95 174 0 0 0.2 0.2 {}
T {@symname} 0 60 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -220 0 0 0.2 0.2 {hcenter=true}
