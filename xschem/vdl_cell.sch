v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdl_cell: one non-inverting vernier delay cell = two current-starved inverters in series.
Timed edge: rising edge at in -> x falls (inv1, NMOS-starved by vbn) -> out rises (inv2, PMOS-starved by vbp).
The untimed switches (inv1 PMOS, inv2 NMOS) are kept at the R7 minimum area to load the timed nodes least.
Same cell in the start chain (vbn_s/vbp_s) and the stop chain (vbn_p/vbp_p); tdc_bias sets the speed.
Starver L is matched by the bias diodes in tdc_bias: NMOS L=0.2u, PMOS L=0.13u.} -420 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -360 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -360 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -380 -320 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -380 -280 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -380 -240 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -380 -200 0 0 {name=p6 lab=vss}
T {inverter 1 (timed edge: x falls, NMOS-starved)} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l4 lab=np1}
T {M1 PMOS starver: W*L = 8.3 um2, sigma(Vt) = 0.76 mV -> sigma(I)/I ~ 0.3% at |Vov| ~ 0.3 V; L = 0.13u and W = 64u for
~1 mA at |Vgs| ~ 0.65-0.75 V (keeps vbp >= 0.25 V at ss_cold); ng=8 halves the drain junction on np1} 140 -260 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M2 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l5 lab=np1}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l8 lab=x}
T {M2 PMOS switch, untimed rise of x: W*L = 0.42 um2, the R7 minimum (>= 0.4), small to load the timed rising edge at in least} 140 -130 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l12 lab=nn1}
T {M3 NMOS switch, timed fall of x: W*L = 1.04 um2 (R7 >= 0.55); W = 8u so the starver M4, not the switch, sets the current} 140 -10 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M4 l=0.2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l13 lab=nn1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 20 120 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l16 lab=vss}
T {M4 NMOS starver (timed): W*L = 6.4 um2, sigma(Vt) = 1.5 mV (3.9 mV*um) -> sigma(I)/I ~ 0.5% at Vov ~ 0.35 V; L = 0.2u,
W = 32u for ~2 mA at Vgs ~ 0.7 V (keeps vbn <= 0.85 V at ss_cold for the PMOS source in tdc_bias); ng=8 for a small nn1} 140 100 0 0 0.22 0.22 {}
T {inverter 2 (timed edge: out rises, PMOS-starved)} 0 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M5 l=0.13u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} -20 360 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 20 360 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 20 390 0 0 {name=l20 lab=np2}
T {M5 PMOS starver (timed): same as M1, W*L = 8.3 um2 for sigma(I)/I ~ 0.3%; W = 64u, L = 0.13u for ~1 mA at |Vgs| ~ 0.65-0.75 V} 140 350 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M6 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l21 lab=np2}
C {devices/lab_pin.sym} -20 480 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 20 480 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 20 510 0 0 {name=l24 lab=out}
T {M6 PMOS switch, timed rise of out: W*L = 1.56 um2 (R7 >= 0.4); W = 12u so the starver M5 sets the current (PMOS ~4x weaker than NMOS)} 140 470 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 20 600 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 630 0 0 {name=l28 lab=nn2}
T {M7 NMOS switch, untimed fall of out: W*L = 0.57 um2, the R7 minimum (>= 0.55), small to load the timed node x least} 140 590 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M8 l=0.2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l29 lab=nn2}
C {devices/lab_pin.sym} -20 720 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 20 720 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l32 lab=vss}
T {M8 NMOS starver, untimed: same as M4 (W*L = 6.4 um2, L matched to the vbn diode) so both inverters load vbn alike} 140 710 0 0 0.22 0.22 {}
T {loads: node caps (wire loads come from the drawn stage, layout/vdl_array.tcl)} 1300 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=C1 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l34 lab=vss}
T {C1 on x: 2.3u x 2.3u = 5.3 um2 (R7 >= 5 um2) = 7.9 fF, the smallest that meets the cap mismatch rule} 1420 -210 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=C2 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -90 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l36 lab=vss}
T {C2 on out: 2.3u x 2.3u = 5.3 um2 (R7 >= 5 um2) = 7.9 fF, same as C1} 1420 -70 0 0 0.22 0.22 {}
