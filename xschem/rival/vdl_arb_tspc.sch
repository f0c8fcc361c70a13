v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdl_arb: vernier arbiter, a TSPC positive-edge flip-flop. q = 1 when d (start-chain tap) rises before clk (stop-chain tap)
by more than t_su; t_su < 0 here: the start tap may lag by that much and still win (arb_dev.py: -41 ps at tt, -67 ps at ss_cold
and ss_hot, -26 to -29 ps at ff; the arb slice: -35.8 ps at tt).
Pins: one inverter on each (MID1/MID2 on d, MIC1/MIC2 on clk, the same devices): each pin sees one inverter's gate,
0.42 um2, whatever the cell's state and whichever edge comes first (F7). The flip-flop runs on db = not d and cb = not clk,
so it is the dual of the textbook TSPC (P devices evaluate), still a positive-edge flip-flop in d and clk.
Stage 1 (M1-M3): x = d while clk is low (P(db) up; N(cb), N(db) down); while clk is high x can rise but never fall.
Stage 2 (M4-M6): y is held low while clk is low (M6). When clk rises, cb falls and y charges through P(x) M4 and P(cb) M5
unless x is already high. The decision is this race at the clock edge: d must have raised x (and cut M4) first.
Decision latch, reset every cycle (M7-M11): yb = not y (M7, M8); M9 (P(yb)) and M10-M11 (N(yb) in series with N(x))
close the loop, so a near-balanced y regenerates to a rail. M9 is off and M11 is off (x low) when clk leads, so
neither fights the charge of y; when d has arrived, M11 is on and a partly charged y is pulled back by M10.
M6 clears y every cycle (it beats M9), so the decision never depends on the previous bit.
Stage 3 and output (M12-M18): q = 1 is written through P(y) M12 and P(cb) M13 while clk is high and y stays low;
q = 0 through N(y) M14 once y has risen. While clk is low M13 is off and y is low, so neither writes: the keeper
M15-M18 (cross-coupled, q static) holds q through the falling inputs until the next decision.
Hold: if d falls first, x cannot fall while clk is high (M2 off); if clk falls first, y is cleared and M13 turns off.
Mismatch: every device in the race has W*L >= 0.13 um2; the pin inverters 0.21 um2 each (N 8.5 mV, P 4.8 mV).
Open: resolution near balance is 0.71 ns at tt and 1.4 ns at ss_cold (arb_dev.py), over the 0.5 ns budget: y and yb
balance near 0.56 V at 1.08 V and -40 C, where M7-M10 barely conduct (F5).
Offset over 8 mismatch samples of the arb slice: sigma 1.95 ps at tt, 2.88 ps at ss_cold, over the 1.3 / 1.6 ps budget.
Hysteresis at most 0.26 ps (tt) and 0.69 ps (ss_cold) over those samples.
C1-C11: estimated wire loads.
Offset (Vt only, one device at a time at its Pelgrom sigma: python3 -m benches.arb_sens at tt): RSS 1.33 ps; MID2 0.70,
MIC2 0.66, M8 0.51, M5 0.41, M10 0.33, M11 0.31, M1 0.29, M4 0.29 ps, all others below 0.1 ps. MIC1 gave 0.04 ps in this
run and 0.68 ps in one with another bracket (RSS 1.47 ps): a numerical floor of the bisection, not yet examined.
The next step is larger pin inverters (they load the chains) or a faster charge of y.} -420 -1500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -620 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -590 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 -620 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 -560 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -530 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MID1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=p10 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p11 lab=d}
C {devices/lab_pin.sym} 20 -370 0 0 {name=p12 lab=db}
C {devices/lab_pin.sym} 20 -400 0 0 {name=p13 lab=vdda}
T {MID1 W=1.6u L=0.13u ng=1 m=1: d pin inverter P: W*L = 0.21 um2 (sigma Vt 4.8 mV); with MID2 the whole d pin load, 0.42 um2 of gate} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MID2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 0 {name=p14 lab=db}
C {devices/lab_pin.sym} -20 -280 0 0 {name=p15 lab=d}
C {devices/lab_pin.sym} 20 -250 0 0 {name=p16 lab=vss}
C {devices/lab_pin.sym} 20 -280 0 0 {name=p17 lab=vss}
T {MID2 W=1.6u L=0.13u ng=1 m=1: d pin inverter N: pulls db down on the rising d edge that decides; W*L = 0.21 um2 (sigma Vt 8.5 mV)} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MIC1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=p18 lab=vdda}
C {devices/lab_pin.sym} -20 -160 0 0 {name=p19 lab=clk}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p20 lab=cb}
C {devices/lab_pin.sym} 20 -160 0 0 {name=p21 lab=vdda}
T {MIC1 W=1.6u L=0.13u ng=1 m=1: clk pin inverter P: the same device as MID1, so both taps see the same gate} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MIC2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=p22 lab=cb}
C {devices/lab_pin.sym} -20 -40 0 0 {name=p23 lab=clk}
C {devices/lab_pin.sym} 20 -10 0 0 {name=p24 lab=vss}
C {devices/lab_pin.sym} 20 -40 0 0 {name=p25 lab=vss}
T {MIC2 W=1.6u L=0.13u ng=1 m=1: clk pin inverter N: as MID2; cb drives M2, M5, M6, M13 (about 1.5x the db load)} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=p26 lab=vdda}
C {devices/lab_pin.sym} -20 80 0 0 {name=p27 lab=db}
C {devices/lab_pin.sym} 20 110 0 0 {name=p28 lab=x}
C {devices/lab_pin.sym} 20 80 0 0 {name=p29 lab=vdda}
T {M1 W=1u L=0.13u ng=1 m=1: stage 1, P(db): x rises when d arrives (unclocked); 1u charges PX and NX gates in about 20 ps} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p30 lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=p31 lab=cb}
C {devices/lab_pin.sym} 20 230 0 0 {name=p32 lab=a}
C {devices/lab_pin.sym} 20 200 0 0 {name=p33 lab=vss}
T {M2 W=0.3u L=0.13u ng=1 m=1: stage 1, N(cb): x follows d only while clk is low; off while clk is high, so x cannot fall (hold)} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -400 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=p34 lab=a}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=p35 lab=db}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=p36 lab=vss}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=p37 lab=vss}
T {M3 W=0.3u L=0.13u ng=1 m=1: stage 1, N(db): resets x when d is low; small, it only has the 12.5 ns low phase} 1460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -280 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -310 0 0 {name=p38 lab=vdda}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=p39 lab=x}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=p40 lab=n2}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=p41 lab=vdda}
T {M4 W=2u L=0.13u ng=2 m=1: stage 2, P(x) on the rail: the data device; 2 fingers share its drain, so n2 stays small} 1460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=p42 lab=n2}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=p43 lab=cb}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=p44 lab=y}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=p45 lab=vdda}
T {M5 W=2u L=0.13u ng=2 m=1: stage 2, P(cb): y charges when clk rises unless x is already high; 2 fingers, small drain on y} 1460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -40 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=p46 lab=y}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=p47 lab=cb}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=p48 lab=vss}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=p49 lab=vss}
T {M6 W=0.5u L=0.13u ng=1 m=1: predischarge of y while clk is low; beats M9 (0.6u P), so a 0 is cleared every cycle} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=p50 lab=vdda}
C {devices/lab_pin.sym} 1380 80 0 0 {name=p51 lab=y}
C {devices/lab_pin.sym} 1420 110 0 0 {name=p52 lab=yb}
C {devices/lab_pin.sym} 1420 80 0 0 {name=p53 lab=vdda}
T {M7 W=0.6u L=0.13u ng=1 m=1: yb = not y, P: half of the decision latch; sets the latch trip with M8} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M8 l=0.26u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=p54 lab=yb}
C {devices/lab_pin.sym} 1380 200 0 0 {name=p55 lab=y}
C {devices/lab_pin.sym} 1420 230 0 0 {name=p56 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=p57 lab=vss}
T {M8 W=0.8u L=0.26u ng=1 m=1: yb = not y, N: sets the latch trip with M7; W*L = 0.21 um2 (8.5 mV): it was the largest offset term at 0.05 um2} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=p58 lab=vdda}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=p59 lab=yb}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=p60 lab=y}
C {devices/lab_pin.sym} 2820 -400 0 0 {name=p61 lab=vdda}
T {M9 W=0.6u L=0.13u ng=1 m=1: keeper P(yb): pulls y up once yb falls; off at the clock edge (yb high), so it never fights the race} 2860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -280 0 0 {name=M10 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -310 0 0 {name=p62 lab=y}
C {devices/lab_pin.sym} 2780 -280 0 0 {name=p63 lab=yb}
C {devices/lab_pin.sym} 2820 -250 0 0 {name=p64 lab=k}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=p65 lab=vss}
T {M10 W=1.2u L=0.26u ng=1 m=1: keeper N(yb): pulls y down while yb is high; W*L = 0.31 um2 (7 mV), second offset term inside the cell} 2860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -160 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -190 0 0 {name=p66 lab=k}
C {devices/lab_pin.sym} 2780 -160 0 0 {name=p67 lab=x}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=p68 lab=vss}
C {devices/lab_pin.sym} 2820 -160 0 0 {name=p69 lab=vss}
T {M11 W=0.8u L=0.13u ng=1 m=1: keeper enable N(x): M10 acts only once d has arrived, so it does not fight the charge of y when clk leads} 2860 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -40 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=p70 lab=vdda}
C {devices/lab_pin.sym} 2780 -40 0 0 {name=p71 lab=y}
C {devices/lab_pin.sym} 2820 -10 0 0 {name=p72 lab=m}
C {devices/lab_pin.sym} 2820 -40 0 0 {name=p73 lab=vdda}
T {M12 W=0.5u L=0.13u ng=1 m=1: stage 3, P(y) on the rail: its drain m barely moves, so the previous q hardly kicks y} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 80 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 50 0 0 {name=p74 lab=m}
C {devices/lab_pin.sym} 2780 80 0 0 {name=p75 lab=cb}
C {devices/lab_pin.sym} 2820 110 0 0 {name=p76 lab=q}
C {devices/lab_pin.sym} 2820 80 0 0 {name=p77 lab=vdda}
T {M13 W=0.5u L=0.13u ng=1 m=1: stage 3, P(cb): writes q = 1 while clk is high and y is low; off while clk is low (q holds)} 2860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=p78 lab=q}
C {devices/lab_pin.sym} 2780 200 0 0 {name=p79 lab=y}
C {devices/lab_pin.sym} 2820 230 0 0 {name=p80 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 0 {name=p81 lab=vss}
T {M14 W=0.3u L=0.13u ng=1 m=1: writes q = 0 when y rises (y is high only after a decision 0); beats M17} 2860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -430 0 0 {name=p82 lab=vdda}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=p83 lab=q}
C {devices/lab_pin.sym} 4220 -370 0 0 {name=p84 lab=qb}
C {devices/lab_pin.sym} 4220 -400 0 0 {name=p85 lab=vdda}
T {M15 W=0.3u L=0.13u ng=1 m=1: output keeper: qb = not q, P} 4260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -280 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -310 0 0 {name=p86 lab=qb}
C {devices/lab_pin.sym} 4180 -280 0 0 {name=p87 lab=q}
C {devices/lab_pin.sym} 4220 -250 0 0 {name=p88 lab=vss}
C {devices/lab_pin.sym} 4220 -280 0 0 {name=p89 lab=vss}
T {M16 W=0.3u L=0.13u ng=1 m=1: output keeper: qb = not q, N} 4260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -160 0 0 {name=M17 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -190 0 0 {name=p90 lab=vdda}
C {devices/lab_pin.sym} 4180 -160 0 0 {name=p91 lab=qb}
C {devices/lab_pin.sym} 4220 -130 0 0 {name=p92 lab=q}
C {devices/lab_pin.sym} 4220 -160 0 0 {name=p93 lab=vdda}
T {M17 W=0.15u L=1.0u ng=1 m=1: output keeper: holds q high; long L, M14 beats it at ss_cold} 4260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -40 0 0 {name=M18 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -70 0 0 {name=p94 lab=q}
C {devices/lab_pin.sym} 4180 -40 0 0 {name=p95 lab=qb}
C {devices/lab_pin.sym} 4220 -10 0 0 {name=p96 lab=vss}
C {devices/lab_pin.sym} 4220 -40 0 0 {name=p97 lab=vss}
T {M18 W=0.15u L=1.0u ng=1 m=1: output keeper: holds q low; long L, the P stack M12-M13 beats it at ss_cold} 4260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=p98 lab=db}
C {devices/lab_pin.sym} 0 530 0 0 {name=p99 lab=vss}
T {wire db: 1 fF} 20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=C2 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=p100 lab=cb}
C {devices/lab_pin.sym} 400 530 0 0 {name=p101 lab=vss}
T {wire cb: 1.5 fF} 420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=p102 lab=x}
C {devices/lab_pin.sym} 800 530 0 0 {name=p103 lab=vss}
T {wire x: 1 fF} 820 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=C4 model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 0 {name=p104 lab=a}
C {devices/lab_pin.sym} 1200 530 0 0 {name=p105 lab=vss}
T {wire a: 0.3 fF} 1220 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 470 0 0 {name=p106 lab=n2}
C {devices/lab_pin.sym} 1600 530 0 0 {name=p107 lab=vss}
T {wire n2: 0.5 fF} 1620 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2000 470 0 0 {name=p108 lab=y}
C {devices/lab_pin.sym} 2000 530 0 0 {name=p109 lab=vss}
T {wire y: 1 fF} 2020 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 650 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 0 {name=p110 lab=yb}
C {devices/lab_pin.sym} 0 680 0 0 {name=p111 lab=vss}
T {wire yb: 1 fF} 20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 650 0 0 {name=C8 model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 400 620 0 0 {name=p112 lab=k}
C {devices/lab_pin.sym} 400 680 0 0 {name=p113 lab=vss}
T {wire k: 0.3 fF} 420 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 650 0 0 {name=C9 model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 800 620 0 0 {name=p114 lab=m}
C {devices/lab_pin.sym} 800 680 0 0 {name=p115 lab=vss}
T {wire m: 0.3 fF} 820 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 650 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 620 0 0 {name=p116 lab=q}
C {devices/lab_pin.sym} 1200 680 0 0 {name=p117 lab=vss}
T {wire q: 2 fF} 1220 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 650 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 620 0 0 {name=p118 lab=qb}
C {devices/lab_pin.sym} 1600 680 0 0 {name=p119 lab=vss}
T {wire qb: 1 fF} 1620 640 0 0 0.2 0.2 {}
