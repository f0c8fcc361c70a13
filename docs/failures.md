# Design failures

Each failure met while designing clivern: symptom, cause, fix, and the run that showed it. Figures are
from schematic simulations (no block is drawn yet) unless a line says otherwise.

## F1. Symmetric delay cell too slow
- Symptom: the first vdl_cell, symmetric and starved on both sides, gave about 99 ps per cell at tt with
  its starvers fully on: t1 = 70 ps was out of reach.
- Cause: with a cmim of at least 5 um2 on each node (R7), a symmetric inverter pair cannot charge the
  load fast enough at the currents a starver of W*L >= 4 um2 passes at the bias levels.
- Fix: an asymmetric cell: the timed switching devices (inverter 1's NMOS, inverter 2's PMOS) are large,
  the untimed ones are at the R7 minimum. t1 = 70.2 ps, t2 = 58.2 ps at mid trim.
- Run: `signoff sim signoff/clivern.toml cell --corner tt` (benches/cell.sp), first and second cut.

## F2. vbn from a PMOS mirror of vbp has no headroom
- Symptom: in tdc_bias's first plan the NMOS diode for vbn was fed by a PMOS mirror gated by vbp; that
  mirror device fell out of saturation at ss_cold.
- Cause: both diodes sit at 0.65 to 0.75 V of gate drive, 0.74 + 0.72 V > 1.08 V.
- Fix: each chain has two identical NMOS DACs from the one reference: DAC A sinks from the vbp diode,
  DAC B from a low-overdrive PMOS diode whose 1:1 mirror feeds the vbn diode. The NMOS mirrors use a
  long L (no cascode: vbp_p is 0.25 V at ss_cold, room for one Vdsat and 50 mV).
- Run: `signoff sim signoff/clivern.toml bias_op --corner ss_cold`: smallest Vds - Vdsat 0.109 V.

## F3. xschem bus pins broke the port map of tdc_bias
- Symptom: with pins `trim_s[3:0]`, every port of tdc_bias after vbn_s came out unconnected in ngspice.
- Cause: xschem writes a bus pin on the .subckt line as a comma list, which ngspice reads as one name.
- Fix: eight single-bit pins named trim_s[3] .. trim_p[0]; the netlist line is the architecture's order.
- Run: a small deck of the tdc_bias netlist, first cut.

## F4. Arbiter threshold depended on the previous bit (the plan's second review, case 1)
- Symptom: the arbiter's threshold after a previous 1 and after a previous 0 differed by 1.4 to 1.8 ps.
- Cause: not the decision node: stage 3's clocked devices, driven from the clk pin, toggled qb while clk
  rose, and so loaded the clk pin differently after a 0, slowing its edge.
- Fix: a local clock buffer (two inverters) drives stage 3; the decision node's latch is reset every
  cycle. Hysteresis 0.045 ps at tt, 0.055 ps at ss_cold; 0.12 to 0.38 ps after the second round.
- Run: `python3 benches/arb_dev.py` at tt and ss_cold (bisection after a previous 0 and a previous 1).

## F5. Arbiter resolution misses its 0.5 ns budget
- Symptom: at threshold +-0.01 ps q settled 2.66 ns after clk at ss_cold (0.68 ns at tt); the budget is
  0.5 ns at ss_cold (architecture, arbiter resolution), inside the 6 ns valid_time row.
- Cause: the regenerative pair on the decision node balances where its devices barely conduct at
  1.08 V and -40 C (y ~ 0.57 V, yb ~ 0.49 V): a time constant of 100 to 250 ps; and y moves only about
  15 mV per ps of skew, so 0.01 ps starts the latch 0.1 to 0.2 mV off balance.
- Fix, second round: a strong latch engaged after the race by delayed clocks and reset every cycle:
  2.06 ns at ss_cold, 0.59 ns at tt. Not yet within budget; see F7 for the third round.
- Run: `python3 benches/arb_dev.py` at all five corners.

## F6. Tap times depended on the simulator's step limit
- Symptom: the same slice gave t2 = 61.76 ps with a 1 ps step limit and 62.01 ps with 5 ps
  (t1 72.43 and 72.55 ps): 0.13 ps of LSB, one percent, from numerics alone.
- Cause: ngspice's truncation-error control with its default trtol = 7 lets the step grow on the edges.
- Fix: trtol = 1 for every bench ([spice] options): 10 ps and 50 ps step limits then agree within
  0.03 ps; with reltol 1e-3 in place of 1e-4 the array's LSB moves 0.1 ps and runs 2.2 times faster,
  which the whole-circuit bench needs (an array transient of 7 ns took 114 s at reltol 1e-4).
- Run: the taps deck of `signoff sim signoff/clivern.toml lsb --corner tt`, rerun by hand with each step
  limit; the array deck likewise with each option set.

## F7. The stop chain slowed where the start edge was near: arbiter pin load depends on its state
- Symptom: the array's LSB (11.67 ps) was 0.33 ps below the slice's (12.00 ps) at the same trim. Per
  stage, t2 rose from 60.9 ps to 62.1 ps over the last stages, where the start edge led the stop edge by
  less than about 150 ps; with stop launched 250 ps late, t2 was 0.85 ps slower on the stages where the
  stop edge came first, and t1 moved by 0.3 ps.
- Cause: the arbiter's clk and d pins load the chains differently with its internal state (the clocked
  foot and precharge devices see node n2 and y at other levels). With stop 500 ps late the top stages
  saw the start edge only ~50 ps ahead, so R8's launch was not late enough for 40 stages; and in a
  conversion every threshold carries the slowing of the stages just below it.
- Fix: tap times with stop launched 1000 ps late (t2 flat at 60.88 ps on all 40 stages, LSB 11.97 ps
  against the slice's 12.02); the pair is chosen again from the array's own thresholds; the arbiter's
  inputs are buffered inside vdl_arb so each pin sees one inverter's gate (third round).
- Run: the array deck of `signoff sim signoff/clivern.toml lsb --corner tt` at trim (7, 11), rerun by
  hand with stop launched 250, 500 and 1000 ps late.

## F8. Bias: long vbp diodes broke the tracking over corners; short ones mismatch
- Symptom: vbp diodes at L = 1 to 4.2 um (for sigma(Vt) near 1 mV) moved the t1/t2 ratio at mid trim
  by 13 to 17% at ss_cold against tt, and the trim reach failed there (LSB(15,0) = 13.7 ps > 9.8 ps).
- Cause: the long diode's threshold and temperature behaviour differ from the 0.13 um starvers it biases.
- Fix, partial: the vbn diodes, DACs and mirrors are now long and matched (ratio sigma ~0.39% by
  Pelgrom estimate); the vbp diodes stay at 0.13 um, ~5% current sigma each by estimate, over the 0.5%
  ratio budget. A series stack of short devices held the ratio shift to ~2% in one scratch run; its
  sizing is not done. Open in signoff/pending.
- Run: `signoff sim signoff/clivern.toml cell --corner ss_cold` and `--corner ff_hot` with each diode.

## F9. The encoder's d_cosim input lost its upper bits
- Symptom: with one 42-bit input port the encoder gave code 0 for every pattern.
- Cause: ngspice 45's Icarus shim keeps each port's value in one 32-bit word.
- Fix: the wrapper benches/tdc_enc_cosim.sv takes two 21-bit ports; the SPICE side keeps one
  42-node vector.
- Run: `signoff sim signoff/clivern.toml enc_cosim --corner tt`: all eleven codes as expected.

## F10. Bracketed node names in XSPICE ports and in ngspice's control language
- Symptom: 'Arrays of arrays not allowed' on the dac_bridge of code[5:0]; 'vector q is not available'
  on `write ... v(q[1])`.
- Cause: XSPICE port lists and the control language both read brackets as their own syntax.
- Fix: the SPICE levels name the buses q40..q1 and code5..code0 (the architecture's q[40:1], code[5:0]).
- Run: the whole-circuit deck of benches/conv.py, first try.

## F11. Operating points that did not converge: the whole array, and everything at ss_cold
- Symptom: the array's transient ('Transient op failed, timestep too small') after the third arbiter;
  at ss_cold even the three-stage slice stopped at its first point, 'trouble with node iref', with
  gmin and source stepping both failed; reltol 1e-4, more stepping or more iterations did not help.
- Cause: 42 bistable output keepers and their clocked inner nodes, which float while the clock is low,
  give the Newton iteration no unique solution to walk to; at ss_cold the bias's reference node, fed by
  an ideal 10 uA source into a diode, came out of the stepping with no solution.
- Fix: rshunt = 1e12 (1 pA/V at each node, far below any current in the circuit) in the project's
  simulator options, and the array starts from .nodeset values: the bias's own operating point and one
  stage's operating point with both inputs low, copied to every stage (clivern/trim.py, nodesets).
- Run: the array and taps decks of `signoff sim signoff/clivern.toml lsb --corner tt` and
  `--corner ss_cold`, rerun by hand with each option.

## F12. The whole-circuit bench is too slow for a 30-minute CI
- Symptom: one conversion of the whole circuit costs about 130 s of ngspice time (about 1,600 time
  points of 80 ms each); 28 conversions at five corners are about 300 core-minutes, so CI runs about an
  hour on 8 cores against the plan's 30 minutes (R10).
- Cause: about 2,450 PSP transistors (the third arbiter has 37), and the chains' edges keep the step
  small for about 8 ns of every 25 ns period, rising and falling.
- Fix so far: trtol 1 with reltol 1e-3 (F6), a 200 ps step limit between edges, operating points from
  .nodeset in place of a reset period, and four decks side by side. Open: fewer devices in the arbiter.
- Run: `signoff sim signoff/clivern.toml conv --corner tt` (four decks of 1031 to 1069 s each).

## F13. conversion_corners missed at the slow corners: the thresholds move in a conversion
- Symptom: in the first whole CI run the codes' worst error against the corner's own end-point line was
  1.10 LSB at ss_hot and 1.06 LSB at ss_cold (0.52 to 0.76 LSB at tt and the fast corners); at both slow
  corners T = 0 gave code 1, where the array check put the first threshold at 7.2 ps (ss_hot) and 1.3 ps
  (ss_cold).
- Cause: the end-point line is taken from tap times with the stop launched 1000 ps late, where the two
  chains do not meet; in a conversion the stop edge catches the start edge near the decision and the
  chains' edges interact (F7: the arbiter's input buffers cut the pin-load part, not all of it), so
  every threshold moves, by about -8 ps at ss_hot. The near-threshold conversions still landed within
  0.5 ps of the arbiter's own threshold at its pins, so the arbiter is not the cause.
- Fix: open. The line should come from the whole circuit's own thresholds (a threshold search on the
  conversions), and the interaction should be removed at its cause (the coupling between the chains
  through the arbiter and the bias lines); then tdc_inbuf's lag is set again. Listed in signoff/pending.
- Run: `bash .ci/run` on a clean clone (`signoff run signoff/clivern.toml`), conv at ss_hot and ss_cold.

## F14. bias_headroom short by 1 mV at ss_hot
- Symptom: the least Vds - Vdsat of tdc_bias's mirror devices was 0.049 V at ss_hot against 0.05 V
  (0.109 V at ss_cold, where the plan expected the worst case).
- Cause: at 85 C and 1.08 V the vbp lines sit lower than at -40 C, which takes the margin from the DAC
  base device of the stop chain at trim 15/15.
- Fix: open: a little more W on that base device, or a lower vbp diode overdrive. Listed in signoff/pending.
- Run: `bash .ci/run` on a clean clone, bias_op at ss_hot.

## F15. A near case cannot be set to 0.01 ps of its threshold from another deck's skew
- Symptom: the conv bench set intervals 0.01 ps beside the converter's own thresholds (T_k from a
  conversion's pin skews); the first run missed by 0.24 ps at stage 18 and 0.15 ps at stage 33 after one
  correction, which had assumed that the skew follows T one for one.
- Cause: the simulator, not the circuit. Decks that differ only in the stop edge's time take other time
  steps, and at the project's reltol (1e-3) the chains' edge times move by up to about 0.2 ps between them:
  even the start chain, whose input is the same in both decks, moved by 0.17 ps at stage 40 (cubic
  crossings; linear crossings add about 0.05 ps of their own). With reltol 1e-4 in both decks the same pair
  agreed within 0.04 ps, but each deck took twice as long, and the absolute skew at stage 18 moved 1.4 ps
  from the reltol 1e-3 decks, so t_su and the targets would have to come from reltol 1e-4 runs as well.
- Fix: a near case is tried again from its best try's own skew, at most three more times, and the try
  nearest its target is the near case; its distance is the project row near_case_skew (0.1 ps).
- Run: `signoff sim signoff/clivern.toml conv --corner tt` (old arbiter), decks near_18 and near_18_again
  rerun by hand with `.options reltol=1e-4`.

## F16. The whole-circuit bench, cut to single conversions
- Symptom: conv took about 75 core-minutes a corner (F12), over the 200 core-minutes that CI may take in
  all (review V6).
- Cause: of the ~1,400 time points of a conversion in a stream, about half follow the falling edges,
  when both chains return low; the codes need only the rising half.
- Fix: each conversion is a deck of its own from the circuit's rest state, run to 0.25 ns after the clk
  edge that registers the code: 750 time points and 57 s at tt with the 37-device arbiter (130 s for a
  whole period before). One deck runs two whole periods at 40 MS/s for the power row; its first
  conversion is one of the 25. The arbiter's dependence on the previous bit is held by the hysteresis rows.
- Run: `signoff sim signoff/clivern.toml conv --corner tt` (old arbiter): 17 minutes of wall time,
  42 core-minutes, code_err_lsb 0.79, fit_err_lsb 0.78, power_mw 0.883. With the 20-device arbiter a deck
  took 36 s, and 32 s with KLU in place of Sparse 1.3 (26 core-minutes for conv at tt). The whole CI run
  still took 213 core-minutes (clean clone at c60b716), over the plan's 200: open (signoff/pending).

## F17. tdc_bias, third round: cascodes, one vbp diode, unit DACs; the ratio sigma still over its budget
- Symptom: the first-cut bias had no cascode (review V5), missed bias_headroom at ss_hot (F14), its two
  0.13 um vbp diodes put about 2.3 ps of sigma on the LSB (review V1), and its DAC steps were uneven (V8).
- Tries that failed: a low-voltage-cascoded reference diode (18 mV of margin: the kit's Vdsat of a
  16 um device is about 0.23 V); cascodes over the vbn diodes (no room at ss_hot, 1.08 V); the plan's
  suggestion of one vbp line with the whole LSB and both trims on vbn (vbn_s near threshold, LSB 34 to
  62 ps at ss_cold and 3 to 7 ps at ff_hot: the long vbn diodes do not track the starvers); a plain
  mirror as the coarse DAC (t2 then followed trim_s); longer vbp diodes of L = 1 um and 0.26 um (LSB 40
  to 51 ps at ss_cold at 8/8: the tracking over corners was lost).
- Fix: one vbp diode of three separate 0.23u/0.13u instances (L as the starvers) makes vbp_p; vbp_s sits
  above it by a steered current through a kit rppd resistor (77.6 kOhm), the coarse trim: each bit's
  current goes through the resistor or straight to vbp_p, so the diode's current does not follow the code;
  the fine trim is a cascoded NMOS DAC of unit instances into the stop chain's vbn; every NMOS DAC and the
  steering DAC cascoded; the mirrors left single are argued on the sheet. bias_op: least margin 0.056 V
  (ff_hot) to 0.132 V (tt) over codes 0/0, 8/8 and 15/15; pair grid 0.134 ps at tt; kick 0.383 mV with
  the array's real loads.
- Still open: the chain-ratio sigma is 1.26 ps (bias_mismatch, 30 samples at tt), over the plan's
  0.4 ps: the shared diode's error cancels only about 20%, since the start chain's PMOS half sits at a
  lower overdrive. The trim reach rows take 3 sigma + 1 ps from it (16.8 ps and 7.2 ps) and hold at
  every corner in the cell bench (ff_hot: 17.61 and 5.35 ps). A fourth diode instance is the next try.
- Run: `signoff sim signoff/clivern.toml bias_op --corner C --at ts=T --at tp=T` (C every corner, T 0, 8,
  15), `... cell --corner C`, `... bias_mismatch --corner tt` (samples 30), `... kick --corner tt`.

## F18. Arbiter, third round: a latching mutex first (a rival, not the specification's flip-flop)
- Symptom: the 37-device TSPC cell decided when delayed local clocks engaged its latch: t_su -37 ps at
  tt, offset sigma 1.98 ps at tt and 2.29 ps at ss_hot from small latch and clock devices (review V2),
  and its devices made up most of the whole circuit's simulation time (review V6).
- Tries on the way to a 20-device latching mutex (tails on d and clk, cross-coupled N, self-gated
  pull-ups, precharge through both inputs' P devices in series, a keeper on q): writes enabled by "not
  granted" conducted during the race (2.73 ps hysteresis, 0.91 ns resolution at tt); a plain CMOS mutex
  resolved in 1.26 to 1.71 ns at ss_cold, balancing near 0.52 V where Vtn + |Vtp| is about the supply
  (the F5 cause), which the self-gated pull-ups cured (0.46 to 0.58 ns); a plain mutex would grant the
  later input once the winner fell, which the series precharge prevents; a lead set from the formula
  L = LSB/2 + t_su alone put T_1 at 0.43 ps, so tdc_inbuf's C1 was set from the array's T_1.
- Figures of the mutex (schematic, `signoff sim signoff/clivern.toml arb --corner C --samples 8` and
  `python3 -m benches.arb_dev --corner C`): offset sigma 0.73 ps at tt (7 of 8 samples: one stopped with
  'Timestep too small' at the bias's iref node), 1.25 ps at ss_cold, 1.26 ps at ss_hot; hysteresis at most
  0.30 ps; resolution 0.35 ns at tt, 0.58 ns at ss_cold; 52 fJ a conversion (162 fJ before). With it the
  whole circuit gave code_err_lsb 0.50 and fit_err_lsb 0.50 at tt, fit_err_lsb 0.53 and valid_ns 4.25 at
  ss_cold, power 0.70 mW (`signoff sim signoff/clivern.toml conv --corner tt`, `--corner ss_cold`), and a
  conversion deck took 36 s at tt (57 s with the 37-device cell).
- Open: its pin load depends on which input arrives first (0.6 ps on clk and 1.1 ps on d in the pin-load
  check), and it is not the TSPC flip-flop that the specification names.

## F19. Arbiter, third round: a 22-device TSPC flip-flop missed the offset and resolution budgets
- Symptom: a compact TSPC positive-edge flip-flop (the specification's circuit), built in its dual form on
  inverted pins with a decision latch cleared every cycle (sheet kept as xschem/rival/vdl_arb_tspc.sch, not
  netlisted), gave offset sigma 1.95 ps at tt and 2.88 ps at ss_cold (8 samples each, `signoff sim
  signoff/clivern.toml arb --samples 8`) against the plan's 1.3 and 1.6 ps, and resolved in 0.71 ns at tt
  and 1.42 ns at ss_cold against 0.5 ns; t_su -36 ps at tt, hysteresis at most 0.69 ps, 103 fJ a
  conversion near threshold, pin-load spread 0.18 ps (clk) and 0.07 ps (d).
- Cause: its decision node is single-ended: near a tie y and yb balance near 0.56 V at 1.08 V and -40 C,
  where the latch devices barely conduct (F5); and the offset rides on the pin inverters' N devices (0.70
  and 0.66 ps by a Vt sensitivity run) and on the latch devices, which decide well after the clock edge.
  Larger latch devices lowered the offset sum from 1.61 to 1.33-1.47 ps but moved t_su from -26 to -41 ps.
  On the way: P(x) next to y left x floating; a weak N keeper did not regenerate; a P keeper stronger than
  the clearing device stuck q at 1; the output keeper fought the q = 1 write for up to 3 ns.
- Decision: the converter carries the latching mutex of F18 (20 devices), which meets the offset,
  hysteresis and energy budgets and all locked rows; the specification's wording (a TSPC flip-flop at
  each stage) is then not met, and stands in signoff/pending (arbiter_tspc) until a review accepts the
  mutex or a TSPC cell meets the budgets (a two-node race, or a regenerative pair that balances where its
  devices conduct, are the next tries).
- Run: `python3 -m benches.arb_dev --corner C --lo -120 --hi 0` (C tt, ss_cold, ss_hot, ff_cold, ff_hot),
  the arb bench with 8 samples at tt and ss_cold, and lsb at tt (t_1 6.46 ps with a 71 fF start-path load).

## F20. A faster bisection eased the resolution row
- Symptom: the clean-clone CI run at commit 1476e94 ended SIGNOFF FAIL: nothing failed under the pending
  row arbiter_resolution (0.4999 ns at ss_cold against 0.5 ns), while the mutex had resolved in 0.58 ns
  at ss_cold 0.01 ps from threshold in its design bench.
- Cause: the bisection was cut from 14 steps over +-100 ps (0.012 ps) to a near guess ending 0.03 ps from
  the threshold, to save CI time; the row's figure is the settle time at the last trials, and 0.03 ps from
  a tie resolves faster than 0.012 ps: the row had been eased.
- Fix: the bisection ends within 0.012 ps again (11 steps over +-8 ps: 0.0078 ps), and the row's text
  says +-0.012 ps as before.
- Run: `bash .ci/run` on a clean clone (lsb at ss_cold), then `signoff sim signoff/clivern.toml lsb
  --corner ss_cold` with the restored tolerance.

## F21. The simulator's charge tolerance moves edge times by up to 4 ps over the array
- Symptom: the same conversion deck (tt, interval 227.5 ps, tdc_core alone) run with ngspice's default
  charge tolerance (chgtol 1e-14 C, the project's until now) and with 1e-16 C gave pin skews that parted
  steadily up the array, 0.33 ps at stage 2 and 4.4 ps at stage 40: an LSB of 11.99 ps against 12.10 ps.
  With 1e-15 C the skews stayed within 0.24 ps of the 1e-16 C run (LSB 12.09 ps). trtol (forced to 1 by
  ngspice in any deck with XSPICE devices) and reltol 2e-3 changed no time point; reltol 1e-4 doubled them.
- Cause: the step control's charge tolerance is reltol times the larger of a device's charge and chgtol;
  the kit's devices hold charges of a few fC, so chgtol sets the tolerance, and 1e-14 C is loose for
  nodes of tens of fF. The error is mostly a gain (about 1% of the LSB, which the trim search, run on the
  same simulator, takes up), plus about 0.2 ps from deck to deck (the step noise of F15).
- Decision: the project keeps chgtol 1e-14 C in [spice]: 1e-15 C makes every whole-circuit deck 1.6
  times longer (35 s to 56 s a conversion), which CI's 200 core-minutes cannot hold with 25 conversions at
  five corners. A bench that looks for effects near 0.2 ps sets chgtol 1e-15 C in its own decks (lead).
  Rows whose margins are far above 1% of the LSB are not moved by it; near_case_skew (0.1 ps) is, and
  stays pending with this cause.
- Run: the conv deck conv_13 of the clean-clone run at c60b716, run by hand with ngspice (one thread) at
  chgtol 1e-14, 3e-15, 1e-15 and 1e-16 C, tap skews compared at each stage.

## F22. The threshold move in conversion (F13): a cell is slower while the other chain's edge is near
- Symptom: F13's thresholds in conversion lay about 8 ps below the tap-based ones at ss_hot.
- Cause: two parts. (1) The circuit: the lead bench (three-stage slice, chgtol 1e-15) shows the stop cell
  of a stage 0.15 to 0.4 ps slower while the start edge leads at its arbiter by 0 to 100 ps than with the
  stop 1000 ps late (0.27 ps at tt, 0.40 ps at ss_hot, 0.31 ps at ss_cold); with the bias lines held by
  ideal sources the change is the same, so it is the arbiter's CLK pin, whose charge depends on whether D
  has just risen, not the bias. Summed over the stages below a decision this moves a threshold by -2.6 ps
  at tt and -5.1 ps at ss_cold, alike for every stage above the eighth, so the end-point line takes most
  of it. (2) The simulator: tap-based and conversion decks take other time steps, and at the project's
  charge tolerance their skews part by up to 4 ps over the array (F21).
- Fix: the end-point line and the near cases come from the conversions' own thresholds (F16); the cell's
  change is held by the project row cell_lead_shift (at most 0.5 ps a cell over leads 0 to 200 ps).
- Run: `signoff sim signoff/clivern.toml lead --corner C` at tt, ss_hot, ss_cold, ff_hot and ff_cold, and
  the tt deck rerun by hand with the bias lines as ideal sources.

## F23. The drawn stage: the arbiter resolves too slowly, and the bias lines pick up the chains
- Symptom: on the first extraction of the drawn stage (`make layout pex`, benches on build/pex/vdl_stage.spice)
  the arbiter's settle time at the threshold rose from 0.33 to 0.50 ns at tt and to 0.71 ns at ss_cold
  (`signoff sim signoff/clivern.toml arb --corner ss_cold --samples 0`, 0.05 ps from threshold), and the
  bias kick from 0.40 to 1.80 mV at tt (`signoff sim signoff/clivern.toml kick --corner tt`).
- Cause: wire. The decision nodes x1/x2 carried 10.6 and 9.3 fF of wire (1 fF estimated on the sheet), the
  precharge middle nodes 7.4 fF; each bias line coupled about 1.3 fF a stage to the chain's switching nets.
- Attempts on the resolution (ss_cold, row arbiter_resolution, 0.5 ns, 0.012 ps from threshold):
  1. Device sizes, with the wire of a compact drawing put on the sheet's nodes (benches/arb_dev.py
     --corner ss_cold --tol 0.05 --cells VARIANT): cross pair and tails 1.5 times wider 0.541 ns against
     0.551; pull-ups twice as wide 0.648; output stage halved 0.700, doubled 0.567; inverters halved 0.621;
     a weaker keeper with the doubled output 0.513. None lands clearly below 0.5 ns (the figure moves by a
     few hundredths with where the bisection stops).
  2. The arbiter drawn again, compact and mirrored (x1/x2 3.5 and 3.4 fF, m1/m2 1.5 fF): 0.5013 ns at
     ss_cold in the lsb bench; the bias lines shielded (0.144 fF a stage): kick 0.29 mV at tt.
  3. The same layout with the wire on x1/x2 removed by hand in the netlist: 0.34 ns (0.05 ps from
     threshold), against 0.44 ns drawn: the 3.5 fF left is the lever, and a latch that regenerates through
     both its N and P devices is the next design.
- State: arbiter_resolution stands in signoff/pending at 0.5013 ns; kick met.
- Run: `signoff sim signoff/clivern.toml lsb --corner ss_cold` and kick at tt on the committed layout.

## F24. Clean-clone CI on the drawn stage: two arb samples stop with 'Timestep too small'
- Symptom: `bash .ci/run` on a clean clone at commit a76656f ended SIGNOFF FAIL (24.9 minutes of wall time,
  183 minutes of user time): the arb bench's decks stopped with 'Timestep too small ... trouble with node
  iref' in tt sample 29 (bisection step 7, at 21.3 ns, in the third conversion) and ss_cold sample 15
  (step 2), so arbiter_offset, arbiter_offset_budget, arbiter_offset_slow and
  arbiter_hysteresis_mismatch had no value for those samples. clivern_array's configuration did not run
  (make test-all stops at the first failing configuration).
- Cause: numerical, at a quiet time. The failing deck, rerun alone with the sign-off's start-up file, stops
  the same way at 21.31 ns, where every node is still (iref steady at 0.2977 V, the lines within 0.2 mV):
  the step grew to about 60 ps and Newton then failed at iref, a node held only by device capacitance and
  fed by an ideal current source. Any small change to the deck (1 fF of 100 at iref, a 50 or 100 ps step
  limit, gmin 1e-11, abstol 1e-11) lets both failing decks finish, so the rate, not the deck, is the thing
  to mend.
- Fix: every transient bench feeds iref from spicerun.iref_source(): 10 uA and 1 pF to ground, the
  reference source's own output capacitance and the pin's wire (the kick deck too). Then all 60 samples of
  `signoff sim signoff/clivern.toml arb --corner tt,ss_cold --samples 30 -j 3` finished (two of 60 had
  stopped before). The datasheet states the pin's condition.
- The fix did not hold: the clean-clone run at 3b9b1a0 (the arbiter redrawn, F25) stopped two of 60 arb
  runs the same way (tt sample 16, bisection step 4, at 13.4 ns, 'trouble with node stop'; tt sample 19, at
  21.3 ns, at iref): the pin capacitance only moved the failures. Both decks, rerun alone, stop again as
  printed and finish with a 50 ps step limit (`.tran 200p 32n 0 50p`; 20% more time). The slice's decks now
  carry that limit (clivern/slice.py); the model's arbiter deck had it already (F26). The clean-clone run
  at 4f474ff, with it, finished all 60 arb samples.
- Found by the same 60 runs, on the extracted stage: the arbiter's offset sigma is 1.09 ps at tt (budget
  1.3) but 1.81 ps at ss_cold (budget 1.6, row arbiter_offset_slow; 1.25 ps on the schematic before the
  drawing): the drawn decision nodes slow the regeneration, as for the resolution (F23).
- Also: conversion_tt at exactly 1.0 LSB came from the trim: the pair chosen again from the array's
  thresholds was predicted at 12.02 ps and measured at 11.85 (slice to array moved 0.16 ps at one pair and
  -0.01 ps at the next). clivern/trim.py now chooses again from the last array run while its LSB misses the
  plan's budget (0.1 ps at tt, 0.3 ps elsewhere), at most three array runs, and keeps the best measured
  pair: `signoff sim signoff/clivern.toml lsb --corner tt` gave 12.043 ps at (9, 5) in two array runs.
- Run: `bash .ci/run` on a clean clone at a76656f (the failure); the arb and lsb runs above (the fix).

## F25. Arbiter, fourth round: a latch regenerating through cross-coupled P does not resolve at ss_cold
- Symptom: on the extracted stage at 0a2aee5 the arbiter missed arbiter_resolution (0.5013 ns at ss_cold,
  0.5386 ns at ss_hot, F23, F24) and the project's offset row at ss_cold (1.81 ps against 1.6 ps).
- Tries, each on the drawn arbiter's devices with the extracted wire on their nodes (the arbiter's part of
  build/pex/vdl_stage.spice, edited), `python3 -m benches.arb_dev --corner C --tol 0.05 --lo -8 --hi 8
  --cells VARIANT`, resolve_ns (its figure moves by a few hundredths with where the bisection stops):
  1. As drawn: 0.508 ns at ss_cold, 0.523 ns at ss_hot.
  2. Cross-coupled P (gate on the other node) in place of the self-gated pull-ups MK1/MK2: 1.75 ns at
     ss_cold (0.7 um, inverters kept for the output stage), 1.41 ns (x1's inverter removed), 1.38 ns
     (2 um), 1.09 ns (4 um), 1.41 ns (2 um with cross N 1 um). The waveform at the threshold shows why:
     x1 and x2 balance at 0.51 V at 1.08 V and -40 C, where both the cross N and the cross P are near their
     thresholds, and their difference grows with a time constant of about 145 ps (about 30 ps with the
     self-gated pull-ups, whose tie sits near 0.75 V).
  3. Self-gated pull-ups kept and a cross P pair (0.5 um) added: 0.543 ns (its gates load x1/x2, and it is
     off at the 0.75 V tie).
  4. The inverters' trip raised toward the tie (MI1/MI3 0.3 or 0.4 um, MI2/MI4 0.8 or 0.6 um): 0.537 ns.
  5. The output stage: MW1 2 um and MW2 1.2 um 0.477 ns at ss_cold and 0.491 ns at ss_hot (q's load took
     about 130 ps of the settle time); three times the sizes 0.528 ns at ss_hot. Cross N 2.6 um as well:
     0.478 ns at ss_cold, 0.464 ns at ss_hot.
- Cause: a CMOS latch balances where Vtn + |Vtp| is about the supply at ss_cold (the F5 and F18 cause), so
  regeneration through both N and P is slowest just where the row binds.
- Fix: the mutex keeps its self-gated pull-ups; cross N 2.6 um, MW1 2 um (two fingers), MW2 1.2 um, drawn
  (layout/vdl_array.tcl; DRC 0, LVS match, the layout fault caught: `signoff run signoff/clivern_array.toml
  --only drawn,faults`).
- Figures on the extracted stage: arbiter_resolution 0.4922 ns at ss_cold and 0.4735 ns at ss_hot (`signoff
  sim signoff/clivern.toml lsb --corner ss_cold`, `--corner ss_hot`); offset sigma 1.65 ps at ss_cold over 29
  of 30 samples, hysteresis at most 0.37 ps (`signoff sim signoff/clivern.toml arb --corner ss_cold --samples
  30 -j 3`; sample 16 stopped with 'Timestep too small': that run was on a branch without F24's fix);
  offset sigma 1.05 ps at tt over 30 samples (1.09 before), hysteresis at most 0.21 ps (`--corner tt --samples 30`);
  x1 carries 3.8 fF of wire (3.5 before). arb_dev.py at tt on the extracted arbiter: pin-load spread 0.71 ps
  on clk and 1.18 ps on d (0.60 and 0.99 before; the wider cross N, since the output stage alone gave 0.57
  and 0.98), energy far from the threshold 56.6 fJ a conversion (52.4 before: +0.007 mW for 40 arbiters).
- Open: the resolution stood on its row's edge (0.49 to 0.51 ns as the trim pair and the bisection move;
  0.5138 ns at ss_hot in the clean-clone run at 4f474ff, signoff/pending); the offset at ss_cold misses its
  1.6 ps row; the pin-load spread grew.

## F26. The model's first cut: its slice LSB 3.7% off the array's at ss_cold, and its arbiter deck's cost
- Symptom: `signoff sim signoff/clivern.toml model --corner ss_cold,ss_hot --samples 0`: model_lsb_ps 11.99
  against array_lsb_ps 12.44 at ss_cold (lsb_err_pct 3.67, row model_agreement 3%), 2.94% at ss_hot, 0.53%
  at tt. The first arbiter deck (20 slices of two stages, seven rounds) failed its operating point (the
  keepers), then stopped with 'Timestep too small' at a keeper's node in a quiet half-period, and cost about
  45 s a round.
- Cause: the trim curves' slice decks ran at the project's chgtol (1e-14 C), which reads a stage's edge
  times with an error of a few tenths of a ps (F21); the array's 40 stages and the slice's one stage under
  test do not carry it alike. The arbiter deck: 40 bistable stages with no rest state given; the step grew
  in the quiet half-periods (F24's failure).
- Fix: the model's slice decks at chgtol 1e-16 C (model/blocks.py, CURVES): 0.29% at ss_cold and 0.44% at
  tt (`--corner ss_cold,tt --samples 0`). The arbiter deck starts each stage from one stage's rest state
  (clivern.trim.nodesets) with a 50 ps step limit; 12 slices and six rounds for CI's budget (the sigma then
  known to about 21%).
- Run: the two `signoff sim` runs above; `--corner tt --samples 2`: dnl_yield 100% in both samples, sigma
  of the arbiters 0.77 and 0.84 ps, of a stage 0.95 and 1.17 ps.


## F27. The arbiter could hold q at mid-rail: a dead state of the mutex (design fault, fixed)
- Symptom: `signoff sim signoff/clivern.toml model --corner ff_hot --samples 2 -j 3` after the slice decks took
  their 50 ps step limit (F24): sample 2 stopped with 'arbiter slice 9: q is 0.721 V at the end of conversion
  3: never resolved'. In the last round's deck (arbiters_5) q_9 fell from 1.32 V to 0.721 V within 1 ns of
  the trial after a 1 and stayed flat at 0.721 V to the end of the high phase. The clean-clone run at
  1d0a523 stopped on the same sample.
- Cause: the arbiter's. The round's deck rerun alone with that slice's decision nodes saved (the same deck,
  so the same mismatch draw): d and clk rose 0.1 ps apart; x1 and x2 fell together to about 0.5 V, x1 then
  won and fell to 0 V, which starved x2's cross N (MN2), but x2 had already passed below its inverter's
  trip: g2 rose to 1.26 V and turned x2's own pull-up MK2 off. x2 stayed at 0.517 V with nothing on it
  (MN2 off, MK2 off, the precharge stack off while d and clk are high), and the output stage had both MW1
  (x1 low) and MW2 (g2 high) on: q at 0.721 V until the inputs fell. A near tie can end there at any corner;
  the window is narrow (one trial of the 1440 that the clean-clone run's model makes: 10 samples, 12 slices,
  six rounds, two trials), and the plan's
  review R1 names the fault it makes (q mid-rail, an unknown bit for the encoder).
- Fix: restoring cross P MX1/MX2 (0.15/0.13 um, xschem/vdl_arb.sch): once a node has fallen, the other is
  pulled back to vdda, and with both low both are pulled up into the latch's regeneration; no static
  current once decided. The same deck with the two devices added to slice 9 alone (after every other
  device, so the draw is unchanged): q settled to a rail 0.3 ns after the edges (12.6 ns) and held.
  Sizes on the sheet with the drawn wire of F23 added (`python3 benches/arb_dev.py --corner ss_hot --tol
  0.012 --lo -8 --hi 8 --cells VARIANT`, resolve_ns): without them 0.522 ns, with them 0.582 ns; with their
  sources on the other side's g instead of vdda (no pull-up while both nodes sit at the tie) 0.537 ns, but
  that needs g carried across the arbiter on M3, so the vdda version was drawn. Drawn (layout/vdl_array.tcl):
  X in each half next to N's gate contact, its drain on xo's metal1 and its gate on the x track below;
  Rs and Rt moved 1.36 um right. First drawing took x and xo to X on M3 tracks 0.26 um apart: x1-x2
  coupling 2.36 fF against 0.94 (F23's lever), so it was redrawn: x1 4.41 fF and x2 4.09 fF of wire
  (3.84 and 3.53 before), x1-x2 1.02 fF (extracted stage, build/pex/vdl_stage.spice). DRC 0, LVS match
  (`signoff run signoff/clivern_array.toml --only drawn`).
- Figures on the extracted stage after the fix: arbiter_resolution 0.4125 ns at ss_cold and 0.5138 ns at
  ss_hot (0.4918 and 0.5094 before; the row stays in signoff/pending), t_su 7.39 ps at ss_cold and 6.08 ps
  at ss_hot (`signoff sim signoff/clivern.toml lsb --corner ss_cold,ss_hot`).
- Clean-clone runs at 4f474ff and da31ae1 (the same clivern figures in both): every model round of the ten
  samples finished; arbiter_offset 1.019 ps at tt (30 samples), arbiter_offset_slow 1.739 ps at ss_cold
  (30 samples; 1.65 ps over 29 before, not paired samples since the added devices change every draw);
  dnl_yield 99.0 % least (ss_hot sample 2, whose 12 model arbiters gave a sigma of 2.08 ps).
- Run: the commands above (build/signoff/modelchk, /tmp decks not kept).

## F28. CI over its budget: about 351 core-minutes against 200, 49.6 minutes on 8 cores against 30
- Symptom: the clean-clone runs take 47.2 minutes of wall time and 299 minutes of user time on 8 cores
  (3b9b1a0, clivern_array not run) and 49.6 minutes and 351 minutes (`CI=true bash .ci/run` on a clean
  clone at da31ae1, both configurations); the plan wants 200 core-minutes of simulation in all and 30 minutes on 8 cores (review V6), so that a 2-core
  machine lands CI inside its 120 minutes. A 2-core machine would need about 175 (351 / 2, more with the builds' serial parts) minutes.
- Cause: the locked rows' content at the measured cost of one whole-circuit deck. One conversion deck at tt,
  rerun alone with ngspice's accounting on (`.options acct`, the conv bench's deck conv_3): 994 time points,
  265 of them rejected, 3.6 Newton iterations a point, 54 s of CPU, 89% of it in loading the matrix (the
  device equations of about 2,000 PSP transistors; factor and solve 5%). conversion_tt and
  conversion_corners need the 25 intervals at five corners: 125 such decks, about 110 core-minutes before the
  probe, the near cases, the power deck and the trim search (conv in all about 120 to 150). The 30 locked
  and 30 project arbiter samples take about 37, the model's ten locked samples and five nominal runs about
  50, lsb and the array bench about 16 each, the four faults about 10.
- Attempts: (1) F12: trtol and reltol set for tap-time accuracy, operating points from nodesets, a 200 ps
  step limit between edges, four decks side by side. (2) F16: single conversions from the rest state (the
  falling half never simulated), KLU, a 20-device arbiter in place of 37 devices, fingers joined in the
  extraction (three times faster): 213 core-minutes before the model. (3) This round: the deck profiled
  (above): the time goes to device evaluation at points the edges need; fewer points move edge times
  (F6, F15), the model's arbiters already share one deck (F26), and letting the step grow past 50 ps in the
  quiet half-periods stopped runs (F24).
- Fourth round, the simulator's own settings on the same deck (conv_3 of the clean-clone run at 669ddac, tt,
  rerun alone with the sign-off's start-up file and `.options acct`; 997 time points, 268 of them rejected,
  3558 Newton iterations, 48.6 s of user time as it stands):
  - trtol 3 or 7 in place of 1, and `set xtrtol=3` or `7` (ngspice sets trtol to 1 in any deck with XSPICE devices,
    here the encoder's d_cosim and bridges): the same 997 points and 3558 iterations. The step is set by
    the charge tolerance (reltol times chgtol, since the devices' charges are below chgtol: F21).
  - reltol 2e-3: 750 points, 37.8 s (22% less), but the tap times moved by up to 4.7 ps (start chain) and
    8.5 ps (stop chain) and the pin skew by 3.3 ps at stage 40 against the deck as it stands: a quarter of
    an LSB from numerics, which the conversion rows cannot carry. chgtol 1e-12 C: 132 points, 13.2 s, and
    no accuracy worth the name. Not taken.
  - abstol 1e-10 with vntol 1e-5: 3437 iterations (3% fewer), no time saved; itl4 30 and maxord 3:
    the same points and iterations.
  - The PSP model compiled again from the kit's own Verilog-A with OpenVAF for a newer instruction set
    (x86-64-v3) in place of the kit's generic build: 49.1 s against 48.8 s. Device evaluation is the cost
    whatever the build.
  - Eight copies of the deck at once on this machine's eight cores: 64.5 to 73.4 s of user time each
    against 48.6 s alone, so the clean-clone run's user time (all cores busy) counts about 1.4 times the
    CPU that the same work takes alone: about 255 core-minutes alone for 357 of user time.
- State: out of reach with the locked rows' sample counts and corners at this simulator's cost; it stays
  in signoff/pending (ci_core_minutes) with the measured figure, for a review of the budget against the
  locked rows.
- Run: `CI=true bash .ci/run` on a clean clone at da31ae1; the accounting run of conv_3 from `signoff sim signoff/clivern.toml conv --corner tt`.

## F29. Arbiter, fifth round: the offset at ss_cold split into its parts; the tails widened
- Symptom: arbiter_offset_slow missed, 1.739 ps at ss_cold over 30 samples on the extracted stage against
  the plan's 1.6 ps (clean-clone run at 4f474ff; F24, F25).
- Cause, measured: 10 mV gate-offset runs, one device at a time (a source in series with its gate), of
  `python3 benches/arb_dev.py --corner ss_cold --tol 0.05 --lo -8 --hi 8 --cells VARIANT` on the sheet with
  the drawn wire on x1, x2 (4.41, 4.09 fF, 1.02 fF between them) and m1, m2: the threshold moves 0.14 ps/mV
  for a tail (MT1, and the opposite way for MT2), 0.11 for a cross N, 0.03 for a pull-up MK; under 0.002 for
  the inverters MI, the precharge devices MR and the restoring P MX. A 2 nm longer tail, cross N or pull-up
  moves it 0.15 to 0.18 ps. With the kit's mismatch (sigma Vt 3.9 mV um for NMOS and 2.2 mV um for PMOS,
  dL 2 nm, a 0.5% um mobility factor, the last taken as a Vt-equivalent of about 1.9 mV for the tails, an
  estimate) the parts add to about 1.69 ps, 1.2 ps a side: the tails and the cross N about equal, each
  about 0.75 ps a side. So the sensing devices' own Vt set the offset, through the slow edges at the pins.
- Tries on the sheet (same bench; sigma from the per-device sensitivities of each variant):
  tails 5.25 um 1.45 ps; tails 7 um 1.39 ps; cross N 3.9 um with 5.25 um tails 1.36 ps; cross N alone
  3.9 or 5.2 um 1.56 and 1.54 ps. The pins' spread of delay with arrival order (`--pinload`, ss_hot) grows
  with them: 0.61/0.81 ps (clk/d) as drawn, 0.78/0.98 with 5.25 um tails, 0.90/1.09 with 7 um tails,
  0.97/1.22 with the wider cross N, and the project's row cell_lead_shift (0.5 ps; 0.380 ps at ss_hot)
  follows that spread. The 5.25 um tails alone were put into the extracted stage's netlist by hand
  (`signoff sim ... arb --corner ss_cold --samples 30`): 1.483 ps with the same 30 draws as the
  clean-clone run's 1.739 ps (each sample 0.80 to 0.90 of its old figure), and cell_lead_shift 0.388 ps.
- Fix: tails MT1/MT2 5.25 um in two fingers of 2.625 um (xschem/vdl_arb.sch; layout/vdl_array.tcl: the tail
  drawn with its drains on the outer columns, joined to the cross N's source by a metal1 bar in the gap
  between them, its source in the middle up to the vss sheet). DRC 0, LVS match (`signoff run
  signoff/clivern_array.toml --only drawn`); the tail's drain node s carries 1.94 fF of wire (1.42 before),
  s_out and p_out 9.80 fF each (+0.16 fF), start against stop within 0.004 fF on every chain node.
- Figures on the drawn stage's extraction: arbiter_offset_slow 1.156 ps over 30 samples at ss_cold
  (`signoff sim signoff/clivern.toml arb --corner ss_cold --samples 30`). The extraction numbers the devices
  anew, so the 30 draws are not those of the runs above; by the sensitivities the sigma lies near 1.45 ps,
  and a new set of 30 draws may land anywhere from about 1.2 to 1.7 ps. cell_lead_shift 0.180 to 0.375 ps
  over the corners (`lead --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`); arbiter_resolution 0.552 ns at ss_hot
  and 0.480 ns at ss_cold (0.514 and 0.413 ns in the clean-clone run at 4f474ff; still pending), lsb 11.94 to
  12.02 ps (`lsb --corner tt,ss_hot,ss_cold,ff_hot`).
- The clean-clone run at 56c5f14 (`CI=true bash .ci/run`, both configurations SIGNOFF OPEN) gave the same
  1.156 ps at ss_cold and 0.684 ps at tt (1.019 before), hysteresis at most 0.375 ps in every sample,
  cell_lead_shift 0.375 ps, arbiter_resolution 0.552 ns at ss_hot (pending), power 0.718 mW (0.702 before),
  and the model's dnl_yield 100 % in all ten samples (99.0 % least before).

## F30. The trim curves carried the simulator's step noise: trim_grid measured it
- Symptom: with the wider tails (F29) trim_grid read 0.2036 ps at tt against 0.2 ps (0.1715 before), in the
  lsb bench's trim search (`signoff sim signoff/clivern.toml lsb --corner tt`, on the sheet's tails put into
  the extraction).
- Cause: the trim curves' slice decks ran at the project's chgtol (1e-14 C), where a stage's delay carries
  the step control's noise (F21). The stop chain's fine steps read 0.02 to 0.22 ps, one of them upward (+0.02
  ps, while trim_monotonic shows the DAC's current rising at every code), and the grid is the largest gap
  between the pairs' LSBs, so it took the largest error. The same 16 decks at chgtol 1e-16 C gave fine steps
  of 0.085 to 0.164 ps, every one downward, and a grid of 0.1295 ps, with the old tails and with the new.
- Fix: clivern.trim runs the trim curves at chgtol 1e-16 C (CURVES, the setting the model's curves had
  since F26; the model now takes it from there); about 20 s more a trim search. The rest of the search (the
  arbiter's bisection, the array runs) keeps the project's options.
- Run: the 16 taps decks of `signoff sim signoff/clivern.toml lsb --corner tt`, rerun by hand with
  `.options chgtol=1e-16`, for the clean-clone run at 669ddac and for the widened tails; then `lsb --corner
  tt,ss_hot,ss_cold,ff_hot` with the fix: grid 0.1251 ps at tt.

## F31. The bias-line kick over its budget at the fast corners and at one crossing, on the drawn stage
- Symptom: the kick bench on the drawn stage's extraction gave 0.487 mV at ff_cold and 0.479 mV at ff_hot
  against the plan's 0.4 mV (`signoff sim signoff/clivern.toml kick --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`
  at d550a4f; 0.188 to 0.297 mV at tt and the slow corners), and 0.424 mV at the crossing ss 1.32 V -40 C
  (`make crossings` at 56c5f14, docs/crossings.md). The row bias_kick is judged at tt (0.297 mV in CI), as
  the plan budgets it.
- Cause, read from the operating points: no bias line has a low-impedance driver at the edges' speed
  (vbp_s through RSHIFT, 77.6 kOhm; the vbn lines through diodes at about 20 uA), so a line's excursion is
  about the charge the starving devices couple into it over its cmim (6.5 and 16 pF), and that charge grows
  with the supply and the devices' speed.
- Fix: not done. About 30% more cmim on the lines (already about 0.03 mm2, near the array's own area) or a
  lower-impedance line driver; the conversions at the fast corners stay within 0.50 LSB of their lines.
  Listed in signoff/pending (crossing_bias_kick).
- Run: the two commands above.

## F32. The drawn array's rails: the ladder shows review W1's fault, and the redrawn supply mends it
- Symptom: with the rails' and bias lines' wire resistance counted (clivern.rails: the sign-off's RC extraction
  of the drawn array reduced to a ladder between the stages), the array drawn at dbf8a7e gave a tap-time INL of
  0.717 LSB at the chosen pair 9/7 (LSB 12.283 ps) and 0.850 LSB at 10/9 (LSB 11.508 ps), against 0.086 LSB
  and 11.962 ps with ideal rails at 10/9 (`signoff sim` of lsb at tt, the ladder and the capacitance-only array
  as vdl_array's extracted netlist in two scratch configurations); review W1 read 0.93 LSB and 11.18 ps from
  the whole RC extraction (F33 has this project's run of it: 0.974 LSB, 11.145 ps). The conversions at tt
  then missed: conversion_tt 1.625 LSB against 1 (0.583 with ideal rails), conversion_corners' line 0.834 LSB,
  valid_time 2.82 ns (`signoff sim` of conv at tt, the same scratch configuration with the ladder). Review W1
  read 2.06 LSB.
- Cause: the array took vdda and vss from its head end only, on the stages' 0.8 um M1 rails (vss 0.66 ohm a
  stage); an edge's current through the rail moves each starver's source, more the farther the stage.
- Fix: vdl_array redrawn (layout/vdl_array.tcl): TopMetal2 straps over the array's whole length tied to every
  stage's rails; in each stage a vdda-vss cmim (54 fF a chain), vbp to the local vdda (40 fF) and vbn to the
  local vss (26 fF), also in spice/vdl_stage.spice (DRC 0, LVS match). The straps were first pinned at both
  ends, but the extraction keeps one label of a port as its node and gives the other no piece of its own, so
  the ladder fed each rail from the tail end only: vdda 0.257 to 0.509 ohm from the pin to the stages, vss
  0.168 to 0.812 ohm, and array_inl 0.1401 LSB at tt (pair 10/9), 0.1256 at ss_cold, 0.1378 at ff_cold, and
  0.153 LSB at tt once tdc_inbuf and tdc_bias were their extractions, over the project's 0.15 LSB. Joining
  the other label's piece by its position (Magic's flat.res.ext) was tried: the signoff's netlist keeps no
  piece of the TopMetal2 strap near that label (the nearest pieces are 18 to 27 ohm from the port, on the
  end block's devices). So vdda and vss are each one pin, at the straps' middle, where the chip's grid joins
  them: each half of the array is fed from its inner end, half the array from its farthest stage. Then vdda is 0.122
  to 0.373 ohm from its pin to the stages, vss 0.145 to 0.456 ohm (`make pex`), and array_inl 0.076 LSB at tt
  (pair 10/9, LSB 12.036 ps); the vbn decoupling's place was changed in the same step (F37).
- Run: `signoff sim signoff/clivern.toml lsb --corner tt` (and ss_cold, ff_cold for the one-end figures;
  scratch copies of the configuration, so that the runs kept their folders) at fa367a6 and at c02ae67.

## F33. The ladder against the whole RC extraction
- Symptom: the check that issue 12 asks for (the ladder against a transient of the whole RC extraction at tt,
  thresholds within 0.05 LSB) did not hold on the array drawn at dbf8a7e: at pair 10/9 the ladder gave an
  LSB of 11.508 ps and an INL of 0.850 LSB, the whole RC extraction 11.145 ps and 0.974 LSB; the thresholds
  differ by up to 1.31 LSB end to end (a gain: 3%) and their INL by up to 0.39 LSB.
- Cause: the ladder keeps every net but the rails and the bias lines one node, as the sign-off's own
  capacitance-only extraction does, so the chains' own wire resistance (their nodes' M1 to TopMetal1 runs and
  vias) is not in it; that resistance slows every stage, and not equally.
- Fix: none yet: on the array at fa367a6 (fed from one end) the same deck with the rails' and bias lines'
  networks whole and every other net one node gave LSB 12.215 ps and INL 0.122 LSB against the ladder's
  12.035 ps and 0.140 LSB (INL within 0.071 LSB, a gain of 1.5%), so joining a stage's pieces of a kept net
  into one node moves the gain by 1.5% and the INL by up to 0.07 LSB, and the chains' own wire resistance
  (which no capacitance-only netlist holds) does the rest. The trim takes out a gain; the INL difference
  stays over the 0.05 LSB asked for. The whole RC extraction of that array (every net's resistors) gave LSB
  11.708 ps and INL 0.178 LSB: against the ladder a gain of 2.7% and INL up to 0.103 LSB apart (the ladder's
  0.140 LSB reads low by about 0.04 LSB there), against the kept-net networks 0.114 LSB apart: the chains'
  own wire resistance moves the tap times about as much as the rails' ladder leaves out. Listed in
  signoff/pending (rails_ladder_check); the array now fed from the straps' middle reads 0.027 to 0.087 LSB on
  the ladder (clean-clone run at 0859ecb), and its whole RC extraction was not run.
- Run: the deck `array_10_9_1000ps` of the lsb run at tt, with vdl_array replaced by `python3 -m
  clivern.rails --full` (every net's resistors kept: 5450 s of CPU on one core at tt for dbf8a7e's array,
  12020 s for fa367a6's on a loaded machine, against 74 to 240 s for the ladder), compared by a scratch script
  over the 40 stages' tap times.

## F34. The ladder slowed the array's decks fourfold: the clean-clone run timed out at ff_cold
- Symptom: CI's clean-clone run at c89a85a failed: the lsb bench at ff_cold stopped with 'ngspice had not
  finished in its time limit' (20 minutes) on the deck `array_12_12_1000ps`; at tt one array deck took 240 to
  340 s with the ladder against 60 s with the capacitance-only array.
- Cause: the ladder couples each rail's 42 stage nodes to one another (the Kron reduction of a network with
  straps in parallel with the rails is dense: 4322 resistors on six nets), and Sparse 1.3's ordering fills
  in around them. The number of time steps did not change (about 800 points either way).
- Fix: `.options klu` in every deck that holds the array (clivern.trim's array check, which lsb, the model
  and the array bench run, and the kick bench; conv had it): 74 s for the same deck, the tap times within
  0.023 LSB of Sparse 1.3's. Pruning the small conductances of the ladder was tried first: dropping those
  under 1% of a node's own moved the pin-to-stage resistances by up to 94%.
- Run: `ngspice -b` of that deck at tt with and without the option (a scratch folder).

## F35. The drawn core fed the array through channel B's M3 straps: 2.4 LSB of bow
- Symptom: the array bench on the drawn core's extraction (signoff/clivern_array.toml, with the ladder) met
  the row lsb at tt (11.902 ps, pair 9/3) but its tap-time INL was 2.360 LSB: the start chain's stage delay
  rose from 75.7 ps at stage 1 to 81.0 ps at stage 40, the stop chain's stayed near 67 ps.
- Cause: tdc_core's vdda and vss pins were the tops of channel B's 1.6 um M3 straps; from there the ladder
  put 8.62 to 8.86 ohm (vdda) and 10.35 to 11.07 ohm (vss) in series with every stage, so the whole array's
  current drooped its local supply while vbp_s stayed referred to the bias's own vdda.
- Fix: the core's vdda and vss pins on the array's TopMetal2 straps, where the array has its own
  (layout/tdc_core.tcl; the channel-B straps feed the buffer and the bias from the head's stacks). With the
  pins at the straps' tail end (F32's first cut) lsb 12.063 ps (pair 9/0) and INL 0.142 LSB at tt; with
  them at the straps' middle, lsb 12.082 ps (pair 10/10) and INL 0.072 LSB at tt. DRC 0, LVS match
  (`signoff run signoff/clivern_array.toml --only drc,lvs,pex`, a scratch copy, at c02ae67).
- Run: `signoff sim signoff/clivern_array.toml array --corner tt`, before and after.

## F36. The model's arbiter bracket missed a slice at ss_cold
- Symptom: CI's clean-clone run at c89a85a: the model at ss_cold, sample 2, stopped with 'arbiter slice 0: no
  flip within +-12 ps of the guess', so dnl_yield, inl_yield and inl1_yield had no figure there.
- Cause: the bisection's one bracket is guess +- 12 ps about tt's setup time plus the model's LSB; a slice's
  threshold at the slow corner with its sample's offset fell outside it.
- Fix: a slice whose flip lies outside the first bracket is bisected again, over guess +- 48 ps in two more
  rounds than the first (the same final bracket, 0.375 ps); only when it is outside that too does the run
  fail. The other slices' figures are not touched.
- Run: `signoff sim signoff/clivern.toml model --corner ss_cold --samples 2` at fa367a6 (a scratch copy of the
  configuration): both samples ran through, dnl_yield and inl_yield 100 %; on that netlist every slice
  flipped inside the first bracket, so the second one was not exercised by this run.

## F37. The redrawn stage doubled the bias-line kick: the vbn decoupling's landing beside the out node
- Symptom: the row bias_kick, met since the first drawn stage (0.297 mV at tt in the clean-clone run at
  56c5f14), missed in CI's clean-clone run at c89a85a: 0.620 mV at tt, and 0.611 mV (vbn_p) at fa367a6
  (`signoff sim signoff/clivern.toml kick --corner tt`); the vbn lines rose through the 40 stages' edges and
  stayed up.
- Cause, found by swapping one part at a time in the kick deck: the rails' ladder shorted gave 0.650 mV, the
  array as the schematic of 42 extracted stages 0.651 mV, the same with the stage drawn before F32 (56c5f14)
  0.291 mV, the new stage without its six decoupling cmim 0.705 mV. The new stage's extraction coupled 0.177
  fF from each chain's out node into its vbn line (0.059 fF before): the vbn cmim's top-plate landing (a
  TopMetal1 stub down to the vbn line) stood over column D, 1.7 um from the out node's cmim plate. Each
  rising out pushed about 0.14 fC into the line, 40 times.
- Fix: the vbn cmim and the vdda-vss cmim swapped places in the stage (layout/vdl_array.tcl), so the landing
  stands between columns B and C, where no chain node's plate lies under it: 0.056 fF from out to vbn; the
  chains' node capacitances moved by under 0.01 fF (DRC 0, LVS match). The kick: 0.261 mV with ideal rails,
  0.385 mV with the ladder (vbn_p; vbp_s 0.275 mV) at tt, against 0.4 mV; the rest over the ideal-rail figure
  is the local vss's bounce through the vbn cmim, which the starvers' sources share.
- Run: `signoff sim signoff/clivern.toml kick --corner tt` (scratch copies of the configuration), and the
  kick deck rerun by hand with the parts swapped (scratch folders).

## F38. arbiter_offset_slow missed again on a new mismatch draw: 1.715 ps at ss_cold
- Symptom: the clean-clone run at 0859ecb (`CI=true bash .ci/run`) gave the arb bench's offset sigma 1.715
  ps at ss_cold over 30 samples against the project's 1.6 ps (1.156 ps at 56c5f14), and 1.071 ps at tt
  (0.684 ps at 56c5f14; the locked arbiter_offset, 2 ps, and the budget row, 1.3 ps, still met). The two
  corners' 30 thresholds move together (correlation 0.98), each about 1.5 times its old spread.
- Cause, as far as analysed: the arbiter is the same (tails 5.25 um, cross N 2.6 um); the deck is not. Since
  56c5f14 the stage carries six more devices (F32's cmim) and tdc_bias in the slice is its extraction, so
  ngspice, which draws a sample's mismatch in the order of a deck's devices, gives the arbiters of the 30
  samples other draws. F29 put the sigma near 1.45 ps at ss_cold from the devices' sensitivities and said
  that a new set of 30 draws may land from about 1.2 to 1.7 ps: this one landed at 1.715 ps. Whether the
  redrawn stage's vss sheet and straps over the arbiter also slowed its pins' edges (which turns the same
  voltage offset into more time) is not measured.
- Fix: not done in this step. The design's own sigma must sit far enough under 1.6 ps that 30 draws pass:
  F29's variants on the sheet (tails 7 um 1.39 ps, cross N 3.9 um 1.36 ps) each cost the pins' spread of
  delay with arrival order (cell_lead_shift, 0.362 ps of 0.5 at ss_cold now) and resolution (arbiter_
  resolution, 0.542 ns at ss_hot, pending). Two paired tries on the same draw (the devices' widths changed in
  the extracted stage's netlist and on the sheet's netlist alike, so the deck's device order, and with it
  each sample's draw, stays; the unchanged netlist gave the same 1.715 ps): tails 7.89 um in three fingers,
  1.523 ps (0.89 of it); cross N 3.9 um, 1.658 ps. So the tails carry most of it on this draw, as F29 found;
  the tails at 7.9 um are the next round's candidate, once drawn and with cell_lead_shift and resolution
  measured, since their input capacitance loads both chains' out nodes and slows their edges at the pins.
- Run: the clean-clone run above (thresholds in build/signoff/clivern/spec/arb/*/command.log); the tries by
  `signoff sim CONFIG arb --corner ss_cold --samples 30` with scratch configurations that name the edited
  netlists (at a5272be).
- Fix (next round): the tails drawn in three fingers of 2.63 um (7.89 um; layout/vdl_array.tcl, xschem/
  vdl_arb.sch), their second source column stacked to the M5 sheet like the first; DRC 0, LVS match. On the
  stage's extraction the same draw gave 1.519 ps at ss_cold and 0.897 ps at tt (30 samples each; hysteresis
  over the samples at most 0.288 ps), cell_lead_shift 0.395 ps at ss_cold (0.362 before), and the
  arbiter resolved in 0.411 ns at ss_hot and 0.482 ns at ss_cold (0.542 and 0.502 in the clean-clone run;
  the trim pair moved, 9/5 to 10/9 at ss_hot). The tails' gates slow both chains and cost trim_reach_low
  at ff_hot (F40). Runs: `signoff sim signoff/clivern.toml arb --corner ss_cold --samples 30` and `--corner
  tt`, `lead --corner ss_cold`, `lsb --corner ss_hot` and `--corner ss_cold`, before F40's change.
  Thirty samples still give one draw: F29's sensitivities put the design's own sigma at ss_cold near
  1.33 ps with these tails.

## F39. The model's arbiter deck stopped with 'Timestep too small' at ff_cold
- Symptom: the clean-clone run at 0859ecb: the model at ff_cold, sample 2, stopped in the first round of its
  arbiter slices ('Timestep too small', trouble with node p_0 at 14.8 ns), so dnl_yield and inl_yield had no
  figure there.
- Cause: Newton failed at a stop input of a slice, in the last quiet half-period, at the 50 ps step limit
  that F24's fix set.
- Fix: a deck that stops with 'Timestep too small' is run again as it is, with a 20 ps step limit (the same
  devices, so the same draw); any other error, or the same one again, still stops the run.
- Run: `signoff sim signoff/clivern.toml model --corner ff_cold --samples 2` at 0859ecb with the fix (a
  scratch copy of the configuration): sample 2's first round stopped at 50 ps and ran through at 20 ps;
  dnl_yield and inl_yield 100 % in both samples, model_agreement 0.97 % (nominal).

## F40. The wider arbiter tails lifted the lowest reachable LSB at ff_hot over its row
- Symptom: with F38's 7.89 um tails, `signoff sim signoff/clivern.toml lsb --corner ff_hot` gave
  trim_reach_low 7.322 ps against the project's 7.2 ps (6.771 ps in the clean-clone run at 0859ecb): the
  slice's LSB at trim_s 15, trim_p 0 could no longer reach 12 ps - 3 sigma(bias) - 1 ps.
- Cause: the tails' gates sit on both chains' out nodes (about 2 fF more on each). Added load slows each
  chain by about dC V / I, more in the start chain, which runs on less current: t1 - t2 grows at every
  code, and the low end of the window most. The window's high end had room (trim_reach_high 22.98 ps
  against 16.8 at ff_hot).
- Fix: the shift resistor RSHIFT (xschem/tdc_bias.sch, layout/tdc_bias.tcl) from 300 to 288 um of rppd:
  vbp_s's shift over vbp_p is 4% smaller at every code, so the start chain is faster and the whole window
  moves down. The output cmim (C2) could not give the load back: it is at R7's 5 um2 minimum. DRC 0 and
  LVS match for tdc_bias and vdl_stage.
- Run: `signoff sim signoff/clivern.toml lsb --corner ff_hot`: trim_reach_low 6.823 ps, trim_reach_high
  21.257 ps, lsb 11.999 ps; `--corner tt`: 6.443 and 26.875 ps, lsb 12.091 ps, array_inl 0.044 LSB.

## F41. The arb bench's sigma and the model's: the bias is not what differs (review W3)
- Symptom: the arb bench's offset sigma at tt (one arbiter a sample, the whole slice redrawn: 0.897 ps over
  30 samples in F38's run) stays above the model's arbiter-to-arbiter sigma_arb_ps (0.587 and 0.706 ps over
  48 slices in the two tt samples of `signoff sim signoff/clivern.toml model --corner tt` at e030e8f). The
  earlier account in benches/arb.py and in the about texts of the offset rows (the bias 0.31 ps at tt, paired
  over 8 samples; the driver stage and input buffer 0.03 ps; trim 8/8 to 10/7 -0.57 ps; 14 % narrower at
  13/15) came from runs whose outputs were lost and that no note recorded.
- Cause, as far as run: the bias's mismatch moves a sample's threshold by little. The arb bench with
  `--at hold=1` bisects each sample's draw a second time with the four bias lines held by ideal sources in
  parallel, written after every device so that each device keeps its draw (vbn_s 0.710714, vbp_s 0.563959,
  vbn_p 0.699768, vbp_p 0.434854 V: the nominal run's lines at 8/8, which held there moved the threshold by
  -0.022 ps, the bench's own error). Over the same 8 samples at tt: offset sigma 0.756 ps free and 0.753 ps
  held; the bias's part (free less held) sigma 0.210 ps, mean -0.150 ps, correlation with the held offset
  -0.13. So the bias carries about 8 % of the variance; what else the arb bench redraws or does differently
  (the driver stage, the 50 ohm sources' edges against the model's tanh edges, the 8 ns period) is not yet
  run. The other figures of the earlier account were taken out, not rerun.
- Fix: none to the circuit. benches/arb.py keeps the hold option (HELD holds tt's lines only) and says what
  its sigma holds; the offset rows' about texts quote this run.
- Run: `signoff sim signoff/clivern.toml arb --corner tt --samples 0 --at hold=1` (the lines and the nominal
  check; 1.7 core-minutes) and `signoff sim signoff/clivern.toml arb --corner tt --samples 8 --at hold=1 -j 1`
  (13.1 core-minutes), both on the stage's, the bias's and the buffer's extractions.

## F42. The model's 48 arbiter slices doubled its time, and a sample's bow was its own mismatch
- Symptom: `signoff sim signoff/clivern.toml model --corner tt` at e030e8f (48 arbiter slices, the bow in p_k in
  every run) took 35.2 core-minutes for the nominal run and two samples, twice the 17.7 that the 12 slices took
  at ff_cold (README, Run times); each arbiter round took 97 to 121 s. In the two samples p_k's bow alone
  had 0.240 and 0.249 LSB of end-point INL against 0.004 LSB in the nominal run, systematic_inl_lsb was 0.320
  and 0.358 LSB against the nominal run's 0.154, and inl1_yield 93.3 % and 95.9 %.
- Cause: (1) the arbiter deck's time grows with its slices. (2) A sample run's array transient is one
  instance with its mismatch: the straight-line fit of its 39 stage differences holds that instance's random
  trend (with sigma_stage 1.0 to 1.2 ps the fitted slope alone makes about 0.27 LSB of bow), not the
  rails' bow, and the model's e_k draw that trend again in each of its 1000 instances: counted twice.
- Fix: ARBITERS 24 (the sigma known to +-15 %, where 48 gave +-10 % and the old 12 +-21 %); the bow enters
  p_k in the nominal run only, and in a sample run p_k is the lead part (model/blocks.py, e). The nominal
  runs' bow is 0.004 LSB at tt and 0.025 LSB at ss_cold. Evaluating the same two tt samples' parameter files
  again with p_k = lead_k (model.equations.evaluate, no simulation) gave inl1_yield 98.3 % and 99.6 %.
- Run: `signoff sim signoff/clivern.toml model --corner tt -j 1` with 24 slices: 24.5 core-minutes for the
  three (1.4 times the old 17.7), rounds 40 to 58 s; sigma_arb_ps 0.659 and 0.725 (0.630 and 0.734 on the
  48-slice run's first 24 slices, the same draw), dnl_yield and inl_yield 100 %, inl1_yield 97.9 % and
  99.5 %, systematic_inl_lsb 0.112 and 0.127 (nominal 0.154), model_agreement 1.43 %.
  `signoff sim signoff/clivern.toml model --corner ss_cold --samples 2 -j 2`: 23.9 core-minutes, rounds 46
  to 56 s; sigma_arb_ps 0.992 and 1.160, dnl_yield and inl_yield 100 %, inl1_yield 85.2 % and 93.9 %
  (a stretch row), systematic_inl_lsb 0.162 and 0.182 (nominal 0.173), model_agreement 0.96 %.
  Both with CLIVERN_MODEL_WORKERS=1, so that no run held more than one core.

## F43. A conversion from the operating point is not a stream's: the arbiter's tail drains
- Symptom: conv's stream deck (review W8: interval 12, 210 ps, three conversions at 40 MS/s) at tt gave
  stream_skew_ps 3.773 against the project row's 1.2 ps: the third conversion's pin skews stood above the
  first's by 0.5 ps at stage 5, 1.5 ps at stage 17 and 3.77 ps at stage 40, growing steadily up the array,
  and the second conversion's within 0.08 ps of the third's; the code was 18 in all three. Every other conv
  deck, the array check and lsb start from the operating point as that first conversion does.
- Cause: the arbiter's tail drains (vdl_arb's s1 and s2, under MT1 and MT2, which the 7.89 um tails of F38
  made larger) float while both inputs are low. Leakage holds them at 1.005 V at the operating point; each
  conversion pulls them to 0 V, and 12.5 ns after the inputs fall they have come back only to 0.874 V, where
  every later conversion finds them (microseconds to the operating point's value). The tails' gates are the
  chains' outputs, so each stage's delay depends on where its tails' drains start. Not the bias lines: they
  were within 0.2 mV of the operating point before the second conversion, and the second and third
  conversions agree. A run of the same stream deck with the tails held at 0 V by .ic gave the opposite
  sign (-1.0 ps at stage 40).
- Fix (benches): every deck that starts from the rest state (trim.nodesets: the array check, lsb's and
  conv's decks, the array bench) holds the tail drains by .ic where a conversion at 40 MS/s leaves them,
  found on the one-stage slice (trim.stream_tails: 0.874 V at tt, pair 10/9). The slice's bisection decks
  already ran four conversions a period apart, so the threshold t_su was a stream's. The model's array run
  goes through the array check and holds them too.
- Open: the trim curves' taps decks (the three-stage slice, one conversion) still start from the operating
  point, and the slice's bisection decks convert 8 ns apart, not 25 ns, so their tails start elsewhere again;
  model_agreement, which sets the slice's LSB against the array's, read 2.03 % at tt with the fix (nominal
  runs: 0.68 to 2.03 % over the five corners, `signoff sim signoff/clivern.toml model --corner C --samples
  0`), 1.43 % before it.
- Run: `signoff sim signoff/clivern.toml conv --corner tt` (before: build/runs/conv_tt), the stream deck
  rerun by hand with ngspice (one thread) saving the arbiter's and the cells' inner nodes, and with
  `.ic` on the tail drains at 0 V; after: the same conv run with the fix (build/runs/conv_tt2): stream_skew_ps
  0.600 (stage 40), conversion_tt 0.708 LSB, conversion_corners 0.625 LSB, valid_ns 2.804, power 0.744 mW, the
  stream's codes 18, 18, 18.

## F44. bias_ratio_sigma, fourth try: the vbp diode and its current tripled (not taken)
- Symptom: bias_ratio_sigma 1.261 ps on tdc_bias's schematic at tt (30 samples) against the plan's 0.4 ps
  (1.072 ps on its extraction in the clean-clone run at 0859ecb), F17's open item.
- Cause: bias_mismatch splits the error: vbp_s and vbp_p move together with sigma 8.6 mV, the shared
  diode's error (MDP0-2, three 0.23u/0.13u instances, and its mirror MNV), which enters the LSB at
  0.145 ps/mV; the other lines move under 1.1 mV.
- Try: nine diode instances where three were, and MNV three times (two more copies): the same current
  density, 88 uA where 29.4 uA flowed (+59 uA, about +0.07 mW). On the schematic the vbp lines' sigma fell
  to 4.3 and 4.1 mV and bias_ratio_sigma to 0.640 ps (30 samples at tt): faster than the square root of the
  area (1.97 times less for three times the area), since MNV's share fell too.
- Analysis: on that slope the plan's 0.4 ps needs about six times the diode and its current (+150 uA, about
  +0.18 mW: the power row's 0.744 mW at tt to about 0.92 mW against its 1.0 mW) and a larger MNV (now
  141 um by 16 um) in the drawn bias. Not out of reach, but a change of the drawn bias and of the power
  budget's margin: not taken in this round; the row stays pending with this path.
- Run: `signoff sim signoff/clivern.toml bias_mismatch --corner tt --schematic --samples 30` at 0f94cf8, once
  as built and once in a scratch worktree whose tdc_bias netlist had the six diode and two MNV copies added
  (the sheet unchanged).

## F45. A near case at ss_cold failed the bench by its code: 1.02 LSB from T / 12 ps
- Symptom: `signoff sim signoff/clivern.toml conv --corner ss_cold` at a1e5a1a stopped with "a near case's
  code is more than 1 LSB from T / 12 ps": near_18_held0 at T = 203.8 ps gave code 18 (T / 12 ps = 16.98),
  in both tries; every conv row at ss_cold then had no value.
- Cause: the bench judged every near case against T / 12 ps at every corner (review W5's wording), while
  the specification holds a corner other than typical to its own end-point line (conversion_corners): at
  ss_cold the converter's threshold 18 lay 6.2 ps below 17.5 x 12 ps, an offset and gain of that corner,
  so a case set at that threshold reads half an LSB more.
- Fix: each try of each near case is judged as the conversion rows judge the 25 intervals at that corner:
  against T / 12 ps at tt, against the corner's end-point line elsewhere; both errors are printed
  (near_code_err_lsb, near_fit_err_lsb).
- Run: `signoff sim signoff/clivern.toml conv --corner ss_cold` and `--corner ss_hot` with the fix (at
  99ec7ba's bench): near_fit_err_lsb 0.721 and 0.499, near_code_err_lsb 1.042 and 1.114; conversion_corners
  0.711 and 0.586 LSB, valid_time 4.548 and 4.206 ns; the 25 intervals' own code_err_lsb there 1.042 and 1.125
  (conversion_tt is judged at tt only).

## F46. The clean-clone run at 5f6be23 stopped in the sign-off's judging: out_of_reach named texts
- Symptom: `CI=true bash .ci/run` on a clean clone at 5f6be23 (69.9 minutes, 493 minutes of user time on 8
  cores) ended SIGNOFF FAIL: "signoff itself failed (OSError(36, 'File name too long'))" in the spec check
  after 22 rows had passed, and the three faults then "spec does not run without the fault either";
  make stopped before clivern_array.
- Cause: the project's row near_case_skew listed its three attempts in out_of_reach as sentences, where the
  sign-off reads each entry as the path of a record file and compares their contents.
- Fix: three record files, docs/attempts/near_case_skew_{1_tries,2_reltol,3_chgtol}.md, named by
  out_of_reach (2b435f5). Every bench had run in that clone; their figures are in the README's Results.
- Run: that clean-clone run, then the same command at 2b435f5.

## F47. arbiter_resolution missed at ss_hot once the stage's shields met the kit's rule M3.e
- Symptom: with the bias-line shields 0.24 um apart and 0.24 um from the vdda strap (layout/vdl_array.tcl,
  da9b5ee), the lsb bench at ss_hot gave resolve_ns 0.5428 ns against the row's 0.5 ns (0.452 ns at 91954ba,
  the same trim pair 8/0); in the clean-clone run at da9b5ee it was the one row off signoff/pending that
  failed on a figure (six others had none: conv's time-out).
- Cause: not a slower arbiter. The re-extraction moved the chain nodes by under 0.002 fF and the arbiter's
  by less; what moved is where the bisection's last trials fall in its final bracket (0.0078 ps of launch
  delay), and so how near a tie the slowest of them lies. The row takes the settle time at the last trials
  (F20). In the final brackets of these two runs the trials settled in 0.317 to 0.543 ns: at 91954ba the
  slowest was the low end of the bracket after a 1 (decided 0, 0.452 ns); at da9b5ee the low end of the
  bracket after a 1 too (decided 0, 0.5428 ns), while its trials 0 to 0.008 and 0.016 to 0.023 ps above the
  flip after a 0 settled in 0.406 and 0.367 ns. The clean-clone runs gave 0.552 (run F), 0.542 (0859ecb) and
  0.452 ns (2b435f5) at ss_hot before this.
- Cause, further: the reading is a draw whose tail passed 0.5 ns at ss_hot. Trials whose launch delays
  differ by under 0.01 ps gave pin skews about 0.1 ps apart (each deck's own step noise, F15), so the last
  trials lie at a random distance from the tie. Near a tie the two nodes sit at 0.65 V at ss_hot; once they
  part, q rises through MW1 (gate x1) but falls through MW2, whose gate g2 the inverter MI3/MI4 raised about
  100 ps after x2 crossed half the supply: 4 ps from a tie q rose in 195 ps and fell in 255 to 271 ps. In the
  bench's own statistic (an 11-step bisection over +-8 ps, run from guesses moved by -0.83 to +1.03 ps) 2 of 5
  bisections passed 0.5 ns at ss_hot (0.403 to 0.572 ns), both on q's fall; the clean-clone runs had given
  0.552, 0.542, 0.452 and 0.5428 ns.
- Fix: the inverters MI1-MI4 widened at the same ratio, 0.6/0.4 um to 1.1/0.75 um (the same trip, so a tie
  keeps its pull-ups on), as wide as the nwell band holds above the axis rail. 4 ps from a tie at ss_hot q
  now falls in 221 ps; the bench's statistic gave 0.406 to 0.452 ns over 8 bisections at ss_hot, and at
  ss_cold 0.406 to 0.546 ns over 11 (one over 0.5 ns, on q's rise, which the inverters do not speed), against
  0.395 to 0.478 ns over 11 before. Tried and not taken, in the same statistic: a higher trip (1.2 um over
  0.4 um), with which both g rose in a tie at ff_hot and q rose to 0.5 V and back; MK 1.0 um, MN 3.2 um, MX
  0.3 um, MW2 2.0 um and MW1 2.2 um, none clearly faster and some slower. The row stays a draw near a tie:
  a latch with more regeneration current for its node capacitance would be needed to take its tail well
  under 0.5 ns at both slow corners.
- Run: `signoff sim signoff/clivern.toml lsb --corner ss_hot` at 91954ba and at da9b5ee, side by side; the
  trials' launch delays read from each bisect deck, their decisions and settle times from its raw file. The
  design runs: the slice's decks of the clean-clone run at a76ce94 (the drawn stage's extraction, ss_hot and
  ss_cold, trim pairs 8/0 and 10/5) with the arbiter's widths edited in that netlist, one ngspice thread a
  run, outside the project. After the fix, on the redrawn stage's extraction: `signoff sim
  signoff/clivern.toml lsb --corner ss_hot` gave resolve_ns 0.4642 ns.

## F48. A slice deck stops with 'Timestep too small' at ff_hot once the g inverters were widened
- Symptom: in the clean-clone run at 9017b05 (the g inverters 1.1/0.75 um, F47) the lsb and conv benches at
  ff_hot both stopped on the same deck, the trim search's last bisection step (bisect_8ps_10): 'Timestep too
  small; time = 13.24 ns ... trouble with node "iref"', so neither bench printed a figure at ff_hot.
- Cause: numerical, as in F24: at 13.24 ns the second conversion's falling edges are on their way down the
  chains, and with the 50 ps step limit Newton failed; the node it names is iref, where nothing moves (0.25069
  V all through). The same deck, rerun alone, stops the same way; with a 40 ps or a 25 ps limit it finishes.
  The deck took 12.2 s at 50 ps and 17.2 s at 25 ps: that limit on every slice deck would make the lsb,
  conv and arb benches' bisections about 40% longer.
- Fix: clivern.slice runs a deck that stops with 'Timestep too small' once more, the same deck at a 25 ps step
  limit, and prints a note that says so; any other error, or a second stop, still fails the bench. Decks that
  finish at 50 ps are unchanged.
- Run: the failing deck from that run's lsb folder at ff_hot, with ngspice at 50, 40 and 25 ps; then
  `signoff sim signoff/clivern.toml lsb --corner ff_hot` and `... conv --corner ff_hot`, each of which ran
  that deck again at 25 ps and printed every figure (arbiter_resolution 0.169 ns, conversion_corners 0.514
  LSB).

## F49. CI did not finish in its 120 minutes: benches ran the same decks twice, and bisections began far off
- Symptom: the project's CI of 25a1850 stopped at its 7200 s limit in clivern_array's sign-off, after
  clivern's spec check (the official run of 22b17e2 took 7162 s; that of the commit landed at stop 19, 5375 s).
  In the clean-clone run at 9017b05 on this machine (8 cores) clivern's spec check took 6568 s.
- Cause, read from that run's folders (each deck's 'Total elapsed time' in its log, and the folders' times):
  - conv and lsb both run the trim search at each corner, and the model's nominal run the same trim curves and
    at times the same array check: 97 of the 1374 deck-minutes (elapsed, eight cores shared) were decks that
    another bench of the same run had run before, the same text on the same netlists.
  - arb bisected every sample from +-8 ps about tt's threshold (8 slice decks, about 16 s each alone); the
    60 samples' thresholds lay within 3.04 to 5.26 ps at tt and 5.15 to 8.84 ps at ss_cold.
  - The model's 24 arbiter slices were bisected about a guess that lay 4.7 to 8.7 ps above the slices' mean
    flip; in two of the ten sample runs a slice's flip fell outside guess +- 12 ps and 8 wide rounds followed
    (16 of the model's 76 arbiter decks).
  - The sign-off started the bench runs in the order of the rows that first name them: kick came after arb's
    30 samples at ss_cold and ran alone for the run's last 4 minutes.
  - A whole-circuit deck (conv) takes 120 s alone at tt, 86 s of it in the devices' model code; its encoder in
    d_cosim costs nothing measurable (the same deck without it, 129 s), and the stage as redrawn at da9b5ee
    costs no more than before it (the same deck on 91954ba's extraction, 139 s): neither explains the growth.
- Fix:
  - clivern.spicerun keeps a store of the decks run in one sign-off run (in the sign-off's own run tree,
    emptied by every sign-off run): a deck whose text and included files' contents match one already run is
    not run again; its log and raw file are copied into the asking bench's folder, with a NAME.shared file and
    a printed note naming the run they came from. A deck still running is waited for; a run that failed is not
    stored. tests/test_shared_decks.py runs the store on small RC decks.
  - arb starts at +-3 ps about the corner's mean threshold (CENTRE, from the run at 9017b05) at tt and ss_cold:
    6 slice decks to a 0.094 ps bracket where 8 gave 0.0625 ps, both within the bench's 0.1 ps; a flip outside
    it is bisected again over +-8 ps and wider, as before.
  - The model's arbiter brackets are centred 6.5 ps below the guess (blocks.SHIFT), the same +-12 ps and 6
    rounds; the wide bracket stays for a far draw.
  - arb's three rows come last in signoff/clivern.toml, so its samples at ss_cold fill the run's end.
  - `make test-all` runs clivern_array's sign-off (about 10 minutes alone, most of it single-thread DRC, LVS
    and extraction) beside clivern's, not after it; its log is printed whole after clivern's, and either
    failing fails the command.
  - The clean-clone run at a7fd74d (the changes above) was stopped at about 80 minutes of clivern's spec check: the
    sign-off, one bench run a slot and a slot a core, held five slots for conv (four decks each) and three
    for arb's tt samples until 60 minutes (lsb held its slots while it waited on conv's shared decks), so the
    model's 15 runs, each a serial chain of about 20 minutes, started at 60 to 76 minutes, and at 79 minutes
    eight of them ran one deck each on eight cores with seven more to come.
  - Tried and taken back: `signoff run -j 12` (1.5 bench runs a core) in `make test-all`, so that arb's samples
    and the model's runs start while conv runs. In the clean-clone run at 1efbd1e the model's runs started at
    33 to 45 minutes, but conv, sharing the cores with them, slowed: at 71 minutes conv at tt had 12 of its 24
    single conversions done (its stream deck took 30 minutes), where at a7fd74d every corner's conv had ended
    by 76 minutes. Both runs were stopped unfinished: the session's time ended before either could.
- Not fixed: the machine is busy for the whole spec check, so its length is the simulation's total, and these
  changes take off only a part of it: about 7 % (the shared decks) and a quarter of arb's decks. conv's
  whole-circuit decks are about half of the total (the locked 25 intervals at five corners, the probe, the
  near cases and their second tries, the stream deck): 120 s each alone at tt, with no setting left that the
  earlier rounds (F12, F16, F28) did not try. CI within 120 minutes needs a review of what runs, not a
  setting (signoff/pending, ci_core_minutes).
  No limit, sample count, corner, tolerance or simulator setting changed; a bisection's final bracket is within
  its bench's stated tolerance as before.
- Runs: `signoff sim signoff/clivern.toml arb --corner ss_cold --out build/t_arb -j 4` (30 samples, each 6
  bisection decks; offsets within 0.07 ps of the run at 9017b05 in the samples compared);
  `signoff sim signoff/clivern.toml lsb model --corner tt --samples 0 --out build/t_share -j 4` (the trim
  curves and an array check run once for both benches; lsb 12.079 ps, with the arbiter's threshold 3.7692 ps
  and arbiter_resolution 0.2241 ns the same as in the run at 9017b05, whose lsb figure was not kept); `signoff sim signoff/clivern.toml model --corner ss_cold
  --out build/t_model -j 3` (two samples, 6 arbiter rounds each, no wide round; sigma_arb_ps 0.839 and 0.792
  against 0.819 and 0.782 at 9017b05); `signoff run signoff/clivern_array.toml` beside another sign-off and
  that model run: SIGNOFF PASS in 13.9 minutes.
