v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdl_arb: vernier arbiter. q = 1 when d (start-chain tap) rises before clk (stop-chain tap) by more than t_su.
Not the specification's circuit: the specification names a TSPC flip-flop at each stage; a 22-device TSPC cell of
this size missed the offset and resolution budgets (docs/failures.md F19, sheet xschem/rival/vdl_arb_tspc.sch), so this
mutex stands until a review (signoff/pending, arbiter_tspc).
Decision: a latching mutual-exclusion element. x1 and x2 are precharged high while d and clk are both low (MR1-MR4).
The first input to rise pulls its own node down through its tail (MT1 for d, MT2 for clk) and a cross-coupled N
(MN1, MN2): the falling node starves the other side's cross N, so the first arrival wins and a near tie resolves by
regeneration. The decision is taken at the input edges themselves, with no delayed local clock: t_su comes from the
symmetry of the two halves (about +1 ps, from the unequal output loads on x1/g1 and x2/g2).
Self-gated pull-ups MK1/MK2 (gate g = !x, through MI1-MI4): on while their node is high, so during a near tie both
nodes stop near 0.8 V, where the cross N conduct well even at 1.08 V and -40 C (a CMOS latch balances near 0.5 V there,
almost off, F5); the node that falls below the inverter's trip turns its own pull-up off and collapses: the decision
regenerates through the cross N and, past the trip, through the P pull-ups. Not a cross-coupled P pair in their place: such a
latch balances near 0.51 V at 1.08 V and -40 C and regenerates with a time constant near 145 ps (1.1 to 1.75 ns to resolve
with the drawn wire, docs/failures.md F25). Restoring
cross P MX1/MX2 (minimum): once a node has fallen they pull the other one back to vdda. Without them a loser node that
had fallen below its inverter's trip before the winner starved its cross N stayed there, its own pull-up off: q held
at mid-rail by MW1 and MW2 together for the whole high phase (docs/failures.md F27), the fault the plan's review R1
names. No static current once decided: the winner's pull-up is off, the loser's node has no path down (its cross N
sees the low node) and its restoring P is on with no current to carry.
Latching: a node precharges only through a stack of both inputs' P devices, so the grant holds until d AND clk are low;
whichever input falls first, the other side is never granted. The decision nodes are reset every cycle.
Storage: MW1 (gate x1) pulls q up when d won, MW2 (gate g2) pulls q down when clk won; the keeper ML1-ML4 holds q
through the falling inputs and until the next decision. MW1 is off while x1 sits near 0.8 V (its Vgs is below Vt),
so the previous bit does not load x1 during the race.
Pins: d and clk each see one tail gate and two precharge gates (0.72 um2), the same devices on both pins, and the
previous bit does not change them. Open: they still depend on the arrival order (arb_dev.py --pinload at ss_hot on
this sheet with the drawn stage's wire on x, m and s: clk 0.78 ps, d 0.98 ps of spread, 0.61 and 0.81 ps with the
3.5 um tails before, against about 0.1 ps wanted): the second input's tail drain s falls alone and fast, the first
one's falls with x, so the tail's gate charge differs. An inverter on each pin or a smaller tail would cut it, at the
cost of devices or of offset.
Mismatch rule, at ss_cold where the offset is largest: 10 mV gate-offset runs of arb_dev.py on this sheet (with
its 3.5 um tails before F29) and the drawn wire give the threshold's sensitivity: tails 0.14 ps/mV, cross N 0.11, pull-ups MK 0.03, inverters and
precharge devices under 0.002. With the kit's mismatch (sigma Vt 3.9 mV um NMOS, 2.2 mV um PMOS; dL 2 nm; beta
0.5% um) the 3.5 um tails gave about 1.7 ps (the drawn stage's 30 samples: 1.74 ps, over the plan's 1.6 ps); the
5.25 um tails (0.68 um2, 4.7 mV) give about 1.45 ps (the drawn stage's 30 samples: 1.16 ps at 56c5f14, 1.72 ps on the
draw of 0859ecb); the 7.89 um tails (1.03 um2, 3.9 mV) gave 1.52 ps on that draw (F38). A wider cross N as well (3.9 um) would give about 1.36 ps but
widens the pins' spread to 0.97/1.22 ps (their gates are not on the pins, their sources are the tails' drains);
1.5 times the tail gate adds about 2 fF to each chain node at the pins (an estimate from the gate area), which
the trim takes up.
Wire loads come from the drawn stage (layout/vdl_array.tcl); the sheet holds devices only.} -420 -1100 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -620 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -590 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 -620 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -400 -560 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 -530 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MT1 l=0.13u w=7.89u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=p10 lab=s1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p11 lab=d}
C {devices/lab_pin.sym} 20 -370 0 0 {name=p12 lab=vss}
C {devices/lab_pin.sym} 20 -400 0 0 {name=p13 lab=vss}
T {MT1 W=7.89u L=0.13u ng=3 m=1: d tail, three fingers of 2.63 um: W*L = 1.03 um2 (sigma Vt 3.9 mV), the offset's largest part; widened from 5.25 um when a new mismatch draw gave 1.72 ps at ss_cold (F38)} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MT2 l=0.13u w=7.89u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 0 {name=p14 lab=s2}
C {devices/lab_pin.sym} -20 -280 0 0 {name=p15 lab=clk}
C {devices/lab_pin.sym} 20 -250 0 0 {name=p16 lab=vss}
C {devices/lab_pin.sym} 20 -280 0 0 {name=p17 lab=vss}
T {MT2 W=7.89u L=0.13u ng=3 m=1: clk tail: the same device as MT1, so both pins see the same gate} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MN1 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=p18 lab=x1}
C {devices/lab_pin.sym} -20 -160 0 0 {name=p19 lab=x2}
C {devices/lab_pin.sym} 20 -130 0 0 {name=p20 lab=s1}
C {devices/lab_pin.sym} 20 -160 0 0 {name=p21 lab=vss}
T {MN1 W=2.6u L=0.13u ng=1 m=1: cross N of x1: gm near the 0.75 V tie; 2.6u, not 2u, as x1/x2 carry 4.4 and 4.1 fF of drawn wire
that its own gate load does not outgrow (arb_dev.py, ss_hot: 0.50 ns against 0.52); W*L = 0.34 um2 (6.7 mV)} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MN2 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=p22 lab=x2}
C {devices/lab_pin.sym} -20 -40 0 0 {name=p23 lab=x1}
C {devices/lab_pin.sym} 20 -10 0 0 {name=p24 lab=s2}
C {devices/lab_pin.sym} 20 -40 0 0 {name=p25 lab=vss}
T {MN2 W=2.6u L=0.13u ng=1 m=1: cross N of x2: as MN1} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MK1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=p26 lab=vdda}
C {devices/lab_pin.sym} -20 80 0 0 {name=p27 lab=g1}
C {devices/lab_pin.sym} 20 110 0 0 {name=p28 lab=x1}
C {devices/lab_pin.sym} 20 80 0 0 {name=p29 lab=vdda}
T {MK1 W=0.7u L=0.13u ng=1 m=1: self-gated pull-up of x1: sets the tie level near 0.8 V; larger is faster but costs energy} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MK2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p30 lab=vdda}
C {devices/lab_pin.sym} -20 200 0 0 {name=p31 lab=g2}
C {devices/lab_pin.sym} 20 230 0 0 {name=p32 lab=x2}
C {devices/lab_pin.sym} 20 200 0 0 {name=p33 lab=vdda}
T {MK2 W=0.7u L=0.13u ng=1 m=1: self-gated pull-up of x2: as MK1} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=p34 lab=vdda}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=p35 lab=clk}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=p36 lab=m1}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=p37 lab=vdda}
T {MR1 W=0.15u L=0.13u ng=1 m=1: precharge of x1, clk half: minimum; x1 has 12.5 ns to recover} 1460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -280 0 0 {name=MR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -310 0 0 {name=p38 lab=m1}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=p39 lab=d}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=p40 lab=x1}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=p41 lab=vdda}
T {MR2 W=0.15u L=0.13u ng=1 m=1: precharge of x1, d half: minimum, small load on x1 and on d} 1460 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -160 0 0 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=p42 lab=vdda}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=p43 lab=d}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=p44 lab=m2}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=p45 lab=vdda}
T {MR3 W=0.15u L=0.13u ng=1 m=1: precharge of x2, d half: as MR1 with d and clk swapped (equal pin loads)} 1460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -40 0 0 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=p46 lab=m2}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=p47 lab=clk}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=p48 lab=x2}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=p49 lab=vdda}
T {MR4 W=0.15u L=0.13u ng=1 m=1: precharge of x2, clk half: as MR2} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=MI1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=p50 lab=vdda}
C {devices/lab_pin.sym} 1380 80 0 0 {name=p51 lab=x1}
C {devices/lab_pin.sym} 1420 110 0 0 {name=p52 lab=g1}
C {devices/lab_pin.sym} 1420 80 0 0 {name=p53 lab=vdda}
T {MI1 W=1.1u L=0.13u ng=1 m=1: g1 = !x1: trip below the tie level (near 0.8 V at ss_cold, 0.65 V at ss_hot), so a tie keeps
MK1 on; 1.1u with MI2 0.75u, not 0.6u with 0.4u (the same ratio, so about the same trip): g2 drives MW2, and with 0.6u it rose
about 100 ps after x2 crossed half the supply at ss_hot, so q fell about 75 ps later than it rose 4 ps from a tie and set the
row arbiter_resolution (docs/failures.md F47); a higher trip (1.2u over 0.4u) let both g rise in a tie at ff_hot; 1.1u is
the widest that the band holds above the axis rail} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MI2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=p54 lab=g1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=p55 lab=x1}
C {devices/lab_pin.sym} 1420 230 0 0 {name=p56 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=p57 lab=vss}
T {MI2 W=0.75u L=0.13u ng=1 m=1: g1 = !x1, N: sized with MI1} 1460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MI3 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=p58 lab=vdda}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=p59 lab=x2}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=p60 lab=g2}
C {devices/lab_pin.sym} 2820 -400 0 0 {name=p61 lab=vdda}
T {MI3 W=1.1u L=0.13u ng=1 m=1: g2 = !x2: as MI1} 2860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -280 0 0 {name=MI4 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -310 0 0 {name=p62 lab=g2}
C {devices/lab_pin.sym} 2780 -280 0 0 {name=p63 lab=x2}
C {devices/lab_pin.sym} 2820 -250 0 0 {name=p64 lab=vss}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=p65 lab=vss}
T {MI4 W=0.75u L=0.13u ng=1 m=1: g2 = !x2, N: as MI2} 2860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -160 0 0 {name=MW1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -190 0 0 {name=p66 lab=vdda}
C {devices/lab_pin.sym} 2780 -160 0 0 {name=p67 lab=x1}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=p68 lab=q}
C {devices/lab_pin.sym} 2820 -160 0 0 {name=p69 lab=vdda}
T {MW1 W=2u L=0.13u ng=2 m=1: set: pulls q up when x1 falls (d won); 2u, not 1u: q's load (the encoder's buffer, the keeper,
1 fF of wire) took 130 ps of the 0.5 ns resolution at ss_cold; two fingers fit the nwell band; beats ML2 by about 20x} 2860 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -40 0 0 {name=MW2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=p70 lab=q}
C {devices/lab_pin.sym} 2780 -40 0 0 {name=p71 lab=g2}
C {devices/lab_pin.sym} 2820 -10 0 0 {name=p72 lab=vss}
C {devices/lab_pin.sym} 2820 -40 0 0 {name=p73 lab=vss}
T {MW2 W=1.2u L=0.13u ng=1 m=1: reset: pulls q down when g2 rises (clk won); doubled with MW1, so q falls as fast as it rises;
beats ML1 by about 12x} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 80 0 0 {name=ML1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 50 0 0 {name=p74 lab=vdda}
C {devices/lab_pin.sym} 2780 80 0 0 {name=p75 lab=qb}
C {devices/lab_pin.sym} 2820 110 0 0 {name=p76 lab=q}
C {devices/lab_pin.sym} 2820 80 0 0 {name=p77 lab=vdda}
T {ML1 W=0.2u L=0.13u ng=1 m=1: keeper, q high: small, MW2 must beat it} 2860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=ML2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=p78 lab=q}
C {devices/lab_pin.sym} 2780 200 0 0 {name=p79 lab=qb}
C {devices/lab_pin.sym} 2820 230 0 0 {name=p80 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 0 {name=p81 lab=vss}
T {ML2 W=0.15u L=0.3u ng=1 m=1: keeper, q low: weak (long L), MW1 must beat it} 2860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=ML3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -430 0 0 {name=p82 lab=vdda}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=p83 lab=q}
C {devices/lab_pin.sym} 4220 -370 0 0 {name=p84 lab=qb}
C {devices/lab_pin.sym} 4220 -400 0 0 {name=p85 lab=vdda}
T {ML3 W=0.15u L=0.13u ng=1 m=1: keeper, qb high: minimum} 4260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -280 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -310 0 0 {name=p86 lab=qb}
C {devices/lab_pin.sym} 4180 -280 0 0 {name=p87 lab=q}
C {devices/lab_pin.sym} 4220 -250 0 0 {name=p88 lab=vss}
C {devices/lab_pin.sym} 4220 -280 0 0 {name=p89 lab=vss}
T {ML4 W=0.5u L=0.13u ng=1 m=1: keeper, qb low: strong, a low trip so q rising flips qb early} 4260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MX1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=p90 lab=vdda}
C {devices/lab_pin.sym} -20 320 0 0 {name=p91 lab=x2}
C {devices/lab_pin.sym} 20 350 0 0 {name=p92 lab=x1}
C {devices/lab_pin.sym} 20 320 0 0 {name=p93 lab=vdda}
T {MX1 W=0.15u L=0.13u ng=1 m=1: restoring cross P of x1: minimum, as it only returns a loser node to vdda (it has the rest of the high phase) and loads both nodes during a tie} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=p94 lab=vdda}
C {devices/lab_pin.sym} -20 440 0 0 {name=p95 lab=x1}
C {devices/lab_pin.sym} 20 470 0 0 {name=p96 lab=x2}
C {devices/lab_pin.sym} 20 440 0 0 {name=p97 lab=vdda}
T {MX2 W=0.15u L=0.13u ng=1 m=1: restoring cross P of x2: as MX1} 60 420 0 0 0.2 0.2 {}
