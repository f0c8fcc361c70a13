v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdl_arb: vernier arbiter, a TSPC positive-edge flip-flop with a reset-every-cycle regenerative stage.
q = 1 when d (start-chain tap) rises earlier than clk (stop-chain tap) by more than t_su.
Input buffers (MI1-MI8): d -> db -> di and clk -> cb -> ci, two identical inverters on each side. Each pin sees
one inverter's gate only (0.42 um2, as d had before), the same on d and clk and independent of the flip-flop's
state (the unbuffered clk pin load moved with the foot/precharge state and bent the stop chain's tap times).
The flip-flop below runs on di and ci.
Stage 1 (M1-M3): x = !d while clk is low; while clk is high x can only fall (d rising).
Stage 2 (M4-M6): y precharged high while clk is low; discharged through N(x) and N(clk) while clk is high.
Latch (M7-M10, M26, M27): yb = !y; P keeper M9 enabled by M26 (clke) and N keeper M10 enabled by M27 (clkd),
so only the evaluation acts during the race; the latch engages after it (N side at clkd, P side one inverter
later, since a P keeper with yb still low would pull y up before yb answers) and is off while clk is low:
every decision starts from y=1, yb=0, never from the previous bit.
Buffer (M11-M12): y2 = y; isolates y from the Miller kick of qb (code-dependent threshold otherwise).
Stage 3 (M13-M15): qb = !y2, N path clocked. Keeper (M16-M19): holds qb while clk is low; its P path is off
while clk is high and its N path needs y2 high, so it never fights stage 3. Output inverter M20-M21 -> q.
Mismatch rule: input-buffer, d, clk and precharge devices have W*L >= 0.2 um2 (offset sigma <= 1.1 ps).
C1-C9: estimated wire loads.} -420 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -620 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -590 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 -620 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 -560 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -530 0 0 {name=p5 lab=vss}
T {Stage 1} -40 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=p10 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p11 lab=di}
C {devices/lab_pin.sym} 20 -370 0 0 {name=p12 lab=n1}
C {devices/lab_pin.sym} 20 -400 0 0 {name=p13 lab=vdda}
T {d device: W*L = 0.2 um2; long and weak, it only restores x during the 12.5 ns reset} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=p14 lab=n1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=p15 lab=ci}
C {devices/lab_pin.sym} 20 -270 0 0 {name=p16 lab=x}
C {devices/lab_pin.sym} 20 -300 0 0 {name=p17 lab=vdda}
T {clk device: W*L = 0.2 um2, long and weak; next to x so clk rising isolates x} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p18 lab=x}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p19 lab=di}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p20 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=p21 lab=vss}
T {d device: W*L = 0.2 um2 (NMOS sigma(Vt) 8.7 mV); pulls x down fast} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 -100 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 -130 0 0 {name=p22 lab=x}
C {devices/lab_pin.sym} 100 -70 0 0 {name=p23 lab=vss}
T {wire x} 120 -110 0 0 0.2 0.2 {}
T {Stage 2} 460 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M4 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 0 {name=p30 lab=vdda}
C {devices/lab_pin.sym} 480 -400 0 0 {name=p31 lab=ci}
C {devices/lab_pin.sym} 520 -370 0 0 {name=p32 lab=y}
C {devices/lab_pin.sym} 520 -400 0 0 {name=p33 lab=vdda}
T {precharge: W*L = 0.2 um2; long L, so it fights the evaluation little while clk rises} 560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M5 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=p34 lab=y}
C {devices/lab_pin.sym} 480 -300 0 0 {name=p35 lab=x}
C {devices/lab_pin.sym} 520 -270 0 0 {name=p36 lab=n2}
C {devices/lab_pin.sym} 520 -300 0 0 {name=p37 lab=vss}
T {N(x): W*L = 0.24 um2, in the race; on top, so y sees no charge sharing from n2} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=p38 lab=n2}
C {devices/lab_pin.sym} 480 -200 0 0 {name=p39 lab=ci}
C {devices/lab_pin.sym} 520 -170 0 0 {name=p40 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 0 {name=p41 lab=vss}
T {clk foot: W*L = 0.4 um2, wider than N(x): shared by M5 and keeper M10} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=p42 lab=y}
C {devices/lab_pin.sym} 600 -70 0 0 {name=p43 lab=vss}
T {wire y} 620 -110 0 0 0.2 0.2 {}
T {Regenerative pair, reset every cycle} 960 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=p50 lab=vdda}
C {devices/lab_pin.sym} 980 -400 0 0 {name=p51 lab=y}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=p52 lab=yb}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=p53 lab=vdda}
T {y -> yb inverter P: latch half; 2.5x N, trip about 0.6 V; wider than round 1 for gm at the metastable point} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=p54 lab=yb}
C {devices/lab_pin.sym} 980 -300 0 0 {name=p55 lab=y}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=p56 lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=p57 lab=vss}
T {y -> yb inverter N: latch half; short L and 0.8u for gm (yb lagged y with 0.3u)} 1060 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=p58 lab=n7}
C {devices/lab_pin.sym} 980 -200 0 0 {name=p59 lab=yb}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=p60 lab=y}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=p61 lab=vdda}
T {P keeper on y: 3x round 1 for regeneration; enabled by M26 only after the race, so it cannot beat the evaluation} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=p62 lab=y}
C {devices/lab_pin.sym} 980 -100 0 0 {name=p63 lab=yb}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=p64 lab=n8}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=p65 lab=vss}
T {N keeper on y: 3x round 1 for regeneration; next to y, so n8's level never reaches y; enabled by M27} 1060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=p66 lab=yb}
C {devices/lab_pin.sym} 1100 30 0 0 {name=p67 lab=vss}
T {wire yb} 1120 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=p150 lab=vdda}
C {devices/lab_pin.sym} 980 150 0 0 {name=p151 lab=clke}
C {devices/lab_pin.sym} 1020 180 0 0 {name=p152 lab=n7}
C {devices/lab_pin.sym} 1020 150 0 0 {name=p153 lab=vdda}
T {P keeper enable: on at clke low (3 inverters after clk), off while clk is low; 2x M9 so it barely degenerates it} 1060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=p154 lab=n8}
C {devices/lab_pin.sym} 980 250 0 0 {name=p155 lab=clkd}
C {devices/lab_pin.sym} 1020 280 0 0 {name=p156 lab=n2}
C {devices/lab_pin.sym} 1020 250 0 0 {name=p157 lab=vss}
T {N keeper enable: on at clkd (after x has settled at the threshold); source on n2, so the clocked foot M6
cuts the N keeper as soon as ci falls and it never fights the precharge M4; 2x M10} 1060 230 0 0 0.2 0.2 {}
T {Buffer} 1540 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=p70 lab=vdda}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=p71 lab=yb}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=p72 lab=y2}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=p73 lab=vdda}
T {small: light load on yb; only drives stage 3 gates} 1660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=p74 lab=y2}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=p75 lab=yb}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=p76 lab=vss}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=p77 lab=vss}
T {minimum N} 1660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -200 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=p78 lab=y2}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=p79 lab=vss}
T {wire y2} 1720 -210 0 0 0.2 0.2 {}
T {Stage 3 and its keeper} 2060 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=p80 lab=vdda}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=p81 lab=y2}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=p82 lab=qb}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=p83 lab=vdda}
T {qb pull-up when y2 = 0 (bit 0); sized for a 30 ps edge into M20/M21} 2160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=p84 lab=qb}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=p85 lab=y2}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=p86 lab=n4}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=p87 lab=vss}
T {qb pull-down when y2 = 1 (bit 1); as M13, in series with M15} 2160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=p88 lab=n4}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=p89 lab=clkd}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=p90 lab=vss}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=p91 lab=vss}
T {on clkd: blocks the precharged y2 while clk is low; outside the decision, so no matching rule} 2160 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -100 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=p92 lab=qb}
C {devices/lab_pin.sym} 2200 -70 0 0 {name=p93 lab=vss}
T {wire qb} 2220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -430 0 0 {name=p100 lab=vdda}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=p101 lab=q}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=p102 lab=n5}
C {devices/lab_pin.sym} 2720 -400 0 0 {name=p103 lab=vdda}
T {keeper pull-up (bit 0): minimum, only leakage to beat} 2760 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=p104 lab=n5}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=p105 lab=clkd}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=p106 lab=qb}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=p107 lab=vdda}
T {on clkd: off while clk is high, so it never fights stage 3; minimum} 2760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -230 0 0 {name=p108 lab=qb}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=p109 lab=q}
C {devices/lab_pin.sym} 2720 -170 0 0 {name=p110 lab=n6}
C {devices/lab_pin.sym} 2720 -200 0 0 {name=p111 lab=vss}
T {keeper pull-down (bit 1): minimum, only leakage to beat} 2760 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=p112 lab=n6}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=p113 lab=y2}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=p114 lab=vss}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=p115 lab=vss}
T {minimum; gated by y2 so it is off whenever M13 must pull qb up} 2760 -120 0 0 0.2 0.2 {}
T {Output inverter} 3260 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -400 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -430 0 0 {name=p120 lab=vdda}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=p121 lab=qb}
C {devices/lab_pin.sym} 3320 -370 0 0 {name=p122 lab=q}
C {devices/lab_pin.sym} 3320 -400 0 0 {name=p123 lab=vdda}
T {drives sg13g2_buf_1 input (about 2 fF) plus wire: 2x N for balanced edges} 3360 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -300 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -330 0 0 {name=p124 lab=q}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=p125 lab=qb}
C {devices/lab_pin.sym} 3320 -270 0 0 {name=p126 lab=vss}
C {devices/lab_pin.sym} 3320 -300 0 0 {name=p127 lab=vss}
T {2x minimum: q settles in tens of ps, far inside the 6 ns budget} 3360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3400 -230 0 0 {name=p128 lab=q}
C {devices/lab_pin.sym} 3400 -170 0 0 {name=p129 lab=vss}
T {wire q to the encoder: 2 fF} 3420 -210 0 0 0.2 0.2 {}
T {Local clock for stage 3: qb's swing must not kick the clk pin (the kick slowed the stop tap's edge
after a previous 0 and moved the threshold by 1.4 ps). Not in the decision: no matching rule applies.} 1540 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=p130 lab=vdda}
C {devices/lab_pin.sym} 1580 250 0 0 {name=p131 lab=ci}
C {devices/lab_pin.sym} 1620 280 0 0 {name=p132 lab=clkb}
C {devices/lab_pin.sym} 1620 250 0 0 {name=p133 lab=vdda}
T {ci -> clkb: small; on the buffered clock ci, no longer on the pin; P strong: clkb rises fast} 1660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 350 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 0 {name=p134 lab=clkb}
C {devices/lab_pin.sym} 1580 350 0 0 {name=p135 lab=ci}
C {devices/lab_pin.sym} 1620 380 0 0 {name=p136 lab=vss}
C {devices/lab_pin.sym} 1620 350 0 0 {name=p137 lab=vss}
T {2x minimum: clkb now also drives M24 (1u); still a light load on clk} 1660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 0 {name=p138 lab=vdda}
C {devices/lab_pin.sym} 2080 250 0 0 {name=p139 lab=clkb}
C {devices/lab_pin.sym} 2120 280 0 0 {name=p140 lab=clkd}
C {devices/lab_pin.sym} 2120 250 0 0 {name=p141 lab=vdda}
T {clkb -> clkd: 1u, drives M15, M17, M27 (3u) and M28/M29; rises after the race} 2160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 350 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 320 0 0 {name=p142 lab=clkd}
C {devices/lab_pin.sym} 2080 350 0 0 {name=p143 lab=clkb}
C {devices/lab_pin.sym} 2120 380 0 0 {name=p144 lab=vss}
C {devices/lab_pin.sym} 2120 350 0 0 {name=p145 lab=vss}
T {N strong: clkd falls well before the precharged y2 rises (else qb would be pulled low)} 2160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=p146 lab=clkb}
C {devices/lab_pin.sym} 1800 330 0 0 {name=p147 lab=vss}
T {wire clkb} 1820 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 300 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2300 270 0 0 {name=p148 lab=clkd}
C {devices/lab_pin.sym} 2300 330 0 0 {name=p149 lab=vss}
T {wire clkd} 2320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 250 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 220 0 0 {name=p160 lab=vdda}
C {devices/lab_pin.sym} 2880 250 0 0 {name=p161 lab=clkd}
C {devices/lab_pin.sym} 2920 280 0 0 {name=p162 lab=clke}
C {devices/lab_pin.sym} 2920 250 0 0 {name=p163 lab=vdda}
T {clkd -> clke: delays the P keeper one inverter after the N keeper; small} 2960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 350 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 320 0 0 {name=p164 lab=clke}
C {devices/lab_pin.sym} 2880 350 0 0 {name=p165 lab=clkd}
C {devices/lab_pin.sym} 2920 380 0 0 {name=p166 lab=vss}
C {devices/lab_pin.sym} 2920 350 0 0 {name=p167 lab=vss}
T {pulls clke low: 2x the P keeper M26 gate, so clke falls in about 20 ps} 2960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 300 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3100 270 0 0 {name=p168 lab=clke}
C {devices/lab_pin.sym} 3100 330 0 0 {name=p169 lab=vss}
T {wire clke} 3120 290 0 0 0.2 0.2 {}
T {Input buffers (identical on d and clk)} -1040 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -400 0 0 {name=MI1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -430 0 0 {name=p200 lab=vdda}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=p201 lab=d}
C {devices/lab_pin.sym} -980 -370 0 0 {name=p202 lab=db}
C {devices/lab_pin.sym} -980 -400 0 0 {name=p203 lab=vdda}
T {d pin inverter P: W*L = 0.21 um2 (matching); with MI2 the whole d pin load, 0.42 um2 as before} -940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -300 0 0 {name=MI2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -330 0 0 {name=p204 lab=db}
C {devices/lab_pin.sym} -1020 -300 0 0 {name=p205 lab=d}
C {devices/lab_pin.sym} -980 -270 0 0 {name=p206 lab=vss}
C {devices/lab_pin.sym} -980 -300 0 0 {name=p207 lab=vss}
T {d pin inverter N: W*L = 0.21 um2; pulls db down on the rising d edge that decides} -940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -200 0 0 {name=MI3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -230 0 0 {name=p208 lab=vdda}
C {devices/lab_pin.sym} -1020 -200 0 0 {name=p209 lab=db}
C {devices/lab_pin.sym} -980 -170 0 0 {name=p210 lab=di}
C {devices/lab_pin.sym} -980 -200 0 0 {name=p211 lab=vdda}
T {di driver P: 3u, a sharp rising di (the deciding edge) into M1/M3; W*L = 0.39 um2} -940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -100 0 0 {name=MI4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 -130 0 0 {name=p212 lab=di}
C {devices/lab_pin.sym} -1020 -100 0 0 {name=p213 lab=db}
C {devices/lab_pin.sym} -980 -70 0 0 {name=p214 lab=vss}
C {devices/lab_pin.sym} -980 -100 0 0 {name=p215 lab=vss}
T {di driver N: W*L = 0.21 um2; only the 12.5 ns reset edge} -940 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 50 0 0 {name=MI5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 20 0 0 {name=p216 lab=vdda}
C {devices/lab_pin.sym} -1020 50 0 0 {name=p217 lab=clk}
C {devices/lab_pin.sym} -980 80 0 0 {name=p218 lab=cb}
C {devices/lab_pin.sym} -980 50 0 0 {name=p219 lab=vdda}
T {clk pin inverter P: the same as MI1, so the stop tap sees the load the start tap sees} -940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 150 0 0 {name=MI6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 120 0 0 {name=p220 lab=cb}
C {devices/lab_pin.sym} -1020 150 0 0 {name=p221 lab=clk}
C {devices/lab_pin.sym} -980 180 0 0 {name=p222 lab=vss}
C {devices/lab_pin.sym} -980 150 0 0 {name=p223 lab=vss}
T {clk pin inverter N: the same as MI2} -940 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 250 0 0 {name=MI7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -980 220 0 0 {name=p224 lab=vdda}
C {devices/lab_pin.sym} -1020 250 0 0 {name=p225 lab=cb}
C {devices/lab_pin.sym} -980 280 0 0 {name=p226 lab=ci}
C {devices/lab_pin.sym} -980 250 0 0 {name=p227 lab=vdda}
T {ci driver P: the same as MI3; drives M2, M4, M6 and M22/M23 (about twice di's load)} -940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 350 0 0 {name=MI8 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -980 320 0 0 {name=p228 lab=ci}
C {devices/lab_pin.sym} -1020 350 0 0 {name=p229 lab=cb}
C {devices/lab_pin.sym} -980 380 0 0 {name=p230 lab=vss}
C {devices/lab_pin.sym} -980 350 0 0 {name=p231 lab=vss}
T {ci driver N: the same as MI4; ci falling releases the precharge} -940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1000 550 0 0 {name=CI1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -1000 520 0 0 {name=p232 lab=db}
C {devices/lab_pin.sym} -1000 580 0 0 {name=p233 lab=vss}
T {wire db} -980 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -880 550 0 0 {name=CI2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -880 520 0 0 {name=p234 lab=di}
C {devices/lab_pin.sym} -880 580 0 0 {name=p235 lab=vss}
T {wire di} -860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -760 550 0 0 {name=CI3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -760 520 0 0 {name=p236 lab=cb}
C {devices/lab_pin.sym} -760 580 0 0 {name=p237 lab=vss}
T {wire cb} -740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -640 550 0 0 {name=CI4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} -640 520 0 0 {name=p238 lab=ci}
C {devices/lab_pin.sym} -640 580 0 0 {name=p239 lab=vss}
T {wire ci} -620 540 0 0 0.2 0.2 {}
