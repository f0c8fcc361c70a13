arb_dev: vdl_arb design bench, one decision at a set skew
* Feeds the arbiter rows as a design bench (arbiter_offset, valid_time, power): not a locked row itself.
* Two conversions (rising edges at 1 ns and 26 ns, falling 12.5 ns later; clk falls fskew after d): the first, at skew pskew,
* defines the previous bit held by the output keeper; the second is the decision at skew.
* skew = CLK source edge minus D source edge (positive: D, the start tap, leads). The two drivers are
* identical inverter pairs with a load, so pin edges rise in about 50 ps like a chain tap; the skew
* at the pins (pin_skew_ps) differs from skew by the unequal d/clk pin loads and is the one reported.
* d_delay_ps and clk_delay_ps (source 50% to pin 50%) are the pin-load check: with state-independent pin
* loads they do not move with skew or with the previous bit (arb_dev.py --pinload).
* Prints: q_prev (q at 24.9 ns), q_dec (q at 37 ns), q_hold (q at 49.9 ns, held to the next conversion),
* pin_skew_ps, resolve_ns (CLK 50% to q last entering 10% of its final rail), energy_fj per conversion
* (arbiter supply, second conversion) and power40_mw (40 arbiters at 40 MS/s).
.param skew=20p
.param pskew=60p
.param fskew=0p
.param tr=30p

* sources: 50 ohm, 30 ps edges
vsd sd 0 pwl(0 0 1n 0 {1n+tr} {vdd} 13.5n {vdd} {13.5n+tr} 0 26n 0 {26n+tr} {vdd} 38.5n {vdd} {38.5n+tr} 0)
vsc sc 0 pwl(0 0 {1n+pskew} 0 {1n+pskew+tr} {vdd} {13.5n+fskew} {vdd} {13.5n+fskew+tr} 0 {26n+skew} 0 {26n+skew+tr} {vdd} {38.5n+fskew} {vdd} {38.5n+fskew+tr} 0)
rsd sd d0 50
rsc sc c0 50
vdrv vdrv 0 {vdd}
* tap models: two inverters, the second weak and loaded, so the pin edge is a slow chain-tap edge;
* equal loads (11 fF) on both, since the pins are equal (one tail and two precharge gates each, 0.49 um2)
xpd1 d1 d0 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xnd1 d1 d0 0 0 sg13_lv_nmos w=1u l=0.13u
xpd2 d d1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xnd2 d d1 0 0 sg13_lv_nmos w=1u l=0.13u
cd d 0 11f
xpc1 c1 c0 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xnc1 c1 c0 0 0 sg13_lv_nmos w=1u l=0.13u
xpc2 clk c1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xnc2 clk c1 0 0 sg13_lv_nmos w=1u l=0.13u
cc clk 0 11f

* device under test on its own supply
vdda vdda 0 {vdd}
xdut d clk q vdda 0 vdl_arb
* encoder's first cell on the digital supply
vddd vddd 0 {vdd}
xload qbuf q vddd 0 sg13g2_buf_1
cqb qbuf 0 2f
* a copy of vdd for the control section
vref vref 0 {vdd}

.save v(sd) v(sc) v(d) v(clk) v(q) v(xdut.x1) v(xdut.x2) v(vref) i(vdda)
.tran 5p 50n
.control
run
let vd = v(vref)[0]
let v50 = vd/2
let v10 = 0.1*vd
let v90 = 0.9*vd
meas tran td2 when v(d)=$&v50 rise=2
meas tran tc2 when v(clk)=$&v50 rise=2
meas tran q_prev find v(q) at=24.9n
meas tran q_dec find v(q) at=37n
meas tran q_hold find v(q) at=49.9n
* pin-load check: source 50% to pin 50%, second conversion (the driver and its 50 ohm are identical on both sides)
meas tran tsd2 when v(sd)=$&v50 rise=2
meas tran tsc2 when v(sc)=$&v50 rise=2
meas tran qsup integ i(vdda) from=25n to=50n
meas tran trd10 when v(d)=$&v10 rise=2
meas tran trd90 when v(d)=$&v90 rise=2
meas tran trc10 when v(clk)=$&v10 rise=2
meas tran trc90 when v(clk)=$&v90 rise=2
let pin_skew_ps = (tc2 - td2) * 1e12
let d_delay_ps = (td2 - tsd2) * 1e12
let clk_delay_ps = (tc2 - tsc2) * 1e12
let rise_d_ps = (trd90 - trd10) * 1e12
let rise_clk_ps = (trc90 - trc10) * 1e12
* final rail of the decision, from q at 37 ns
let qfin = (q_dec gt vd/2) * vd
let err = abs(v(q) - qfin) / vd
let bad = (err gt 0.1) * (time gt tc2) * (time lt 38n)
let tlast = vecmax(bad * time)
let resolve_ns = (tlast gt tc2) * (tlast - tc2) * 1e9
let energy_fj = -qsup * vd * 1e15
let power40_mw = energy_fj * 1e-15 * 40e6 * 40 * 1e3
print pin_skew_ps d_delay_ps clk_delay_ps rise_d_ps rise_clk_ps q_prev q_dec q_hold resolve_ns energy_fj power40_mw
.endc
.end
