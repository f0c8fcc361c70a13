v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tdc_inbuf: input buffer of the two delay lines. Two non-inverting buffers of the same devices, side by side:
start -> sm -> s0 (start chain) and stop -> pm -> p0 (stop chain). Only rising edges are timed.
The lead L = LSB/2 + t_su of the start path over the stop path makes the transfer mid-tread. vdl_arb (the latching
mutex) has t_su > 0 (the start tap must lead the stop tap, 4.75 ps in the slice at tt), so L is positive: the stop path is the
slower one. The delay is made by MIM capacitor C1 on the stop path's middle node, not by resizing: both paths keep the
same transistors, and s0 and p0 are driven by identical second inverters into identical loads, so their
edges have nearly the same shape. Mismatch: first-stage N (which times the rising s0/p0 edge through the slow
middle node) W*L = 1.8 um2, second-stage P W*L = 1.6 um2, for a lead sigma of a few tenths of a ps.
Drawn in layout/tdc_inbuf.tcl (the two halves mirrored, a dummy cmim on the start side): its extraction
carries the wiring, so the estimated wire loads are gone.} -420 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -520 0 0 {name=p1 lab=start}
C {devices/ipin.sym} -400 -490 0 0 {name=p2 lab=stop}
C {devices/opin.sym} -300 -520 0 0 {name=p3 lab=s0}
C {devices/opin.sym} -300 -490 0 0 {name=p4 lab=p0}
C {devices/iopin.sym} -400 -460 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 -430 0 0 {name=p6 lab=vss}
T {Start path} -40 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=p10 lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p11 lab=start}
C {devices/lab_pin.sym} 20 -270 0 0 {name=p12 lab=sm}
C {devices/lab_pin.sym} 20 -300 0 0 {name=p13 lab=vdda}
T {untimed falling edge; same size as M2 (equal input load, about 30 fF)} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p14 lab=sm}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p15 lab=start}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p16 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=p17 lab=vss}
T {times the rising s0 edge: W*L = 1.8 um2 (sigma Vt 2.9 mV)} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 300 0 0 {name=C1 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=p18 lab=pm}
C {devices/lab_pin.sym} 150 330 0 0 {name=p19 lab=vss}
T {C1 W=L=2.5u: 9.4 fF on pm, the stop path lags. Set on the array, not on the formula alone: L = LSB/2 + t_su with t_su = 4.75 ps (slice, tt) asked for 10.8 ps, but 20.5 fF (lead_ps 10.6 here) put T_1 at 0.43 ps in the lsb bench; 9.4 fF (lead_ps 4.9 here) puts T_1 at 6.15 ps = LSB/2. A MIM cap matches well} 100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M3 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=p22 lab=vdda}
C {devices/lab_pin.sym} 480 -300 0 0 {name=p23 lab=sm}
C {devices/lab_pin.sym} 520 -270 0 0 {name=p24 lab=s0}
C {devices/lab_pin.sym} 520 -300 0 0 {name=p25 lab=vdda}
T {drives the chain's first cell (about 20 fF) with a 50-60 ps rise; W*L = 1.6 um2} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M4 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=p26 lab=s0}
C {devices/lab_pin.sym} 480 -200 0 0 {name=p27 lab=sm}
C {devices/lab_pin.sym} 520 -170 0 0 {name=p28 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 0 {name=p29 lab=vss}
T {half of M3: a mid-rail trip for a symmetric output} 560 -220 0 0 0.2 0.2 {}
T {Stop path: the same devices, plus the delay capacitor C1} -40 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M5 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=p40 lab=vdda}
C {devices/lab_pin.sym} -20 100 0 0 {name=p41 lab=stop}
C {devices/lab_pin.sym} 20 130 0 0 {name=p42 lab=pm}
C {devices/lab_pin.sym} 20 100 0 0 {name=p43 lab=vdda}
T {as M1} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M6 l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p44 lab=pm}
C {devices/lab_pin.sym} -20 200 0 0 {name=p45 lab=stop}
C {devices/lab_pin.sym} 20 230 0 0 {name=p46 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=p47 lab=vss}
T {as M2: same device, so the two inputs load their sources alike; drives C1} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M7 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=p50 lab=vdda}
C {devices/lab_pin.sym} 480 100 0 0 {name=p51 lab=pm}
C {devices/lab_pin.sym} 520 130 0 0 {name=p52 lab=p0}
C {devices/lab_pin.sym} 520 100 0 0 {name=p53 lab=vdda}
T {as M3: p0's edge has the shape of s0's} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M8 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=p54 lab=p0}
C {devices/lab_pin.sym} 480 200 0 0 {name=p55 lab=pm}
C {devices/lab_pin.sym} 520 230 0 0 {name=p56 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=p57 lab=vss}
T {as M4} 560 180 0 0 0.2 0.2 {}
