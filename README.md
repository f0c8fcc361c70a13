# clivern

clivern is a vernier time-to-digital converter on IHP SG13G2: a 12 ps LSB over 420 ps, a 6-bit code at
40 MS/s, from 1.08 to 1.32 V and -40 to 85 C. It is the phase detector of the all-digital PLL of a
2.4 GHz low-power radio. A start chain and a stop chain of the same current-starved cells, on one cascoded
bias with a coarse trim on the start chain and a fine trim on the stop chain, run side by side; at each of
40 stages an arbiter with a static keeper records whether the start edge is still ahead; a
bubble-correcting encoder turns the thermometer into the code. The specification names a TSPC flip-flop
as the arbiter; the converter carries a 22-device latching mutex, which came nearer the arbiter's budgets than
a TSPC cell of the same size (docs/failures.md F18, F19; its restoring cross P, F27). The design review accepted
that deviation (review W6): the datasheet's section "Deviation from the specification: the arbiter" sets both
cells' figures side by side, and signoff/pending prints arbiter_tspc as waived.

```
            50 ohm, real edges                        vdda
 start --->[ tdc_inbuf ]--s0--> vdl_cell -> vdl_cell -> ... -> vdl_cell --> dummy     start chain, t1
 stop  --->[  matched  ]--p0--> vdl_cell -> vdl_cell -> ... -> vdl_cell --> dummy     stop chain, t2 < t1
                                   | s1,p1     | s2,p2            | s40,p40
                                vdl_arb     vdl_arb      ...    vdl_arb    D = s_k, CLK = p_k
                                   | q1        | q2               | q40    (1 = start ahead)
 iref (bench) ->[ tdc_bias ]-> vbn_s, vbp_s (start)   vbn_p, vbp_p (stop)
 trim_s[3:0] (coarse), trim_p[3:0] (fine) --^
                                   q40..q1 --> sg13g2_buf_1 --> [ tdc_enc: majority-of-three, ones count,
 clk, rst_n (vddd) ------------------------------------------>   output register ] --> code[5:0]
```

LSB = t1 - t2. Blocks: `xschem/` holds the leaves (tdc_inbuf, vdl_cell, vdl_arb, tdc_bias; `xschem/rival/`
keeps the TSPC arbiter that was tried, not netlisted), `spice/` the levels above (vdl_stage, vdl_array,
tdc_core, clivern), `layout/` the drawn core: the stage and its 42-stage array, the input buffer, the bias and
the core that joins them (one short Magic Tcl script each with the kit's device generators, `make layout`;
`make pex` extracts them through the sign-off, joins each device's fingers, clivern/pex.py, and reduces the
array's and the core's RC extraction to a ladder on the rails and bias lines, clivern/rails.py), `rtl/` the encoder, `benches/` the benches, `flow/` the encoder's OpenROAD flow,
`crossings/` the block benches at the crossings (outside CI, `make crossings`, docs/crossings.md),
`clivern/` the measurements (Python, tested by pytest), `signoff/` the sign-off configurations (clivern,
and clivern_array for the drawn core) and the pending list, `docs/` the failures met, the review
table, the crossings, the second review's cases (docs/design_review.rst) and pictures of the layout
(docs/layout_stage.png, docs/layout_array.png, docs/layout_bias.png, docs/layout_core.png).

The drawn stage is 16.8 x 51.0 um; the array 729.2 x 51.0 um (0.037 mm2), with TopMetal2 supply straps over
its length (one vdda and one vss pin at their middle) and per-stage decoupling; tdc_inbuf 6.3 x 35.0 um;
tdc_bias 248.4 x 226.9 um (0.056 mm2, most of it the bias lines' 45 pF of cmim); the core 1004.5 x 230.9 um
(0.232 mm2 outline, over the plan's 0.08 mm2: signoff/pending, area_macro). Each is DRC clean and matched
(LVS) in `signoff run signoff/clivern_array.toml`. Every analog block in clivern's benches is an
extraction: the stage's, the input buffer's and the bias's capacitance only, the array's (and in
clivern_array the whole core's) with the rails' and bias lines' wire resistance kept as a ladder between the
stages (review W1, docs/failures.md F32). The encoder's first cell is not yet drawn in the stage, so q stops
inside the array (review W2, signoff/pending).

The datasheet, with each figure's source and run: docs/datasheet.md (plots by `python3 docs/plots.py RUNFOLDER`).

## Results

**CI time (docs/failures.md F49).** The project's CI of 25a1850 did not finish in its 120 minutes. Since then
the benches take a deck that another bench of the same sign-off run has run (clivern.spicerun's shared store:
conv's and lsb's trim searches, the model's nominal trim curves), arb's and the model's bisections start nearer
the flip, and clivern_array's sign-off runs beside clivern's. No limit, sample, corner or tolerance changed.
Two clean-clone runs of these changes (at a7fd74d and 1efbd1e) were stopped unfinished at about 80 and 72
minutes of clivern's spec check: the session's time ended first. Neither shows CI within 120 minutes, and
the spec check's length is still about the machine's whole simulation time (signoff/pending, ci_core_minutes).
The figures below are from the runs they name; none is from those two runs.

At da9b5ee the stage's bias-line shields were moved to meet the kit's rule M3.e (0.24 um beside an M3 line
wider than 0.39 um). The clean-clone run at a76ce94 then failed on arbiter_resolution alone: 0.5428 ns at
ss_hot against 0.5 ns, a row met before (near_case_skew 0.6246 ps at ss_cold and bias_ratio_sigma 1.172 ps
were missed too, both pending). That run took 118.4 minutes of wall time and 815 of user time on 8 cores,
and make stopped before clivern_array. The row's reading is the settle time at the bisection's last
trials, a draw near a tie. At 9017b05 the arbiter's g inverters were widened so that q falls sooner
(docs/failures.md F47).

The clean-clone run at 9017b05 gave arbiter_resolution 0.4642 ns at ss_hot, 0.4017 at ss_cold, 0.2241 at
tt and 0.1510 at ff_cold. At ff_hot the lsb and conv benches stopped on one deck with 'Timestep too small'
(F48), so the ten rows that take a figure from them at ff_hot had none. The run **failed** (exit 2) after
121 minutes of wall time, with two design runs on the machine beside it. The spec check passed 21 of
32 items; besides those ten, only bias_ratio_sigma (1.172 ps, pending) was missed. On the redrawn stage's
extraction: arbiter_offset_budget 0.570 ps, arbiter_offset_slow 0.974 ps, arbiter_hysteresis_mismatch
0.355 ps, power 0.747 mW. Its three faults were caught; make stopped before clivern_array.

The commit after it runs such a deck once more at a 25 ps step limit (clivern.slice, F48). With that,
`signoff sim signoff/clivern.toml lsb --corner ff_hot` ran the deck again and met every row that it
prints (arbiter_resolution 0.169 ns, the same extractions), and `signoff sim signoff/clivern.toml conv
--corner ff_hot` did too (conversion_corners 0.514 LSB, valid_time 2.000 ns; near_case_skew 0.225 ps, pending).
`signoff run signoff/clivern_array.toml` at d82e039 ended SIGNOFF PASS: DRC, LVS and extraction of the five
drawn cells, lsb 12.018 to 12.235 ps on the drawn core's extraction, its fault caught. No clean-clone run
has been made since. The figures below are those of the run at 2b435f5.

The last clean-clone run that passed (`CI=true bash .ci/run` at commit 2b435f5, every analog block an extraction) ended
**SIGNOFF OPEN** for clivern (every locked row met; what failed is on signoff/pending: near_case_skew and bias_ratio_sigma) and **SIGNOFF PASS** for clivern_array, exit 0. It took 74.2 minutes of wall time and 512 minutes of user time on 8 cores for both configurations (bash's time; the sign-off's spec check 3692 s and faults 163 s for clivern, 295 s and 42 s for clivern_array's). The clean-clone run before it, at 5f6be23, ran every bench and gave the same figures,
but stopped in the sign-off's judging at near_case_skew, whose out_of_reach named sentences where the sign-off
reads record files (docs/failures.md F46). Rows (extractions; the array's with the rails' and bias lines'
resistance as a ladder; every deck's rest state holds the arbiter's tail drains where a conversion leaves
them, F43):

| row (limit) | worst figure (where) | state |
|---|---|---|
| conversion_tt (<= 1 LSB) | 0.708 LSB (tt) | met |
| conversion_corners (<= 1 LSB) | 0.711 LSB (ss_cold); 0.487 to 0.711 | met |
| lsb (10.5 to 13.5 ps) | 11.98 to 12.08 ps | met |
| full_scale (>= 420 ps) | 470.7 ps (ss_hot) | met |
| valid_time (<= 6 ns) | 4.55 ns (ss_cold); near cases included | met |
| power (<= 1.0 mW) | 0.744 mW (tt) | met |
| arbiter_offset (sigma <= 2 ps, 30 samples at tt) | 0.825 ps | met |
| dnl_yield, inl_yield (>= 99 %; model, two samples a corner) | 100 % in all ten samples | met |
| model_agreement (<= 3 %; model against the array) | 2.03 % (tt); 0.68 to 2.03 | met |
| encoder_bench, encoder_reset, encoder_routed | 0, 0, 0 | met |
| encoder_setup, encoder_hold (>= 0 ns) | 1.504 ns, 0.107 ns | met |
| clivern_array lsb (10.5 to 13.5 ps; the drawn core's extraction) | 12.02 to 12.22 ps (ss_cold) | met |
| array_inl (project, <= 0.15 LSB, rails counted) | 0.078 LSB (ss_hot); 0.018 to 0.078 | met |
| arbiter_offset_budget, arbiter_offset_slow (project, <= 1.3 ps at tt, <= 1.6 ps at ss_cold) | 0.825 ps, 1.307 ps | met (1.715 ps at ss_cold before F38's tails) |
| arbiter_resolution (project, <= 0.5 ns) | 0.452 ns (ss_hot); 0.171 to 0.452 | met (its pending row removed); missed at da9b5ee and a76ce94: 0.5428 ns at ss_hot; 0.4642 ns at ss_hot at 9017b05, with no figure at ff_hot in that run (F47, F48) |
| stream_skew (project, <= 1.2 ps at tt) | 0.600 ps (stage 40) | met (3.773 ps before F43) |
| near_case_skew (project, <= 0.1 ps) | 0.401 ps (ss_hot); 0.138 to 0.401 | missed: pending, out of reach (three records) |
| bias_ratio_sigma (project, <= 0.4 ps) | 1.172 ps (tt, 30 samples) | missed: pending |
| cell_lead_shift, arbiter_hysteresis (and in every mismatch sample), trim rows, bias_headroom, iref_headroom, bias_kick | 0.393 ps, 0.208 ps (0.358 ps), reach 21.26 / 6.82 ps, grid 0.128 ps, monotonic +1.36 %, 0.056 V, 0.734 V, 0.387 mV | met |
| time_noise (stretch, <= 0.3 LSB rms) | 0.145 LSB (tt), an estimate | met |
| inl1_yield (stretch, >= 99 %) | 80.5 % (ss_hot sample 1); five of ten samples under 99 % | missed (stretch); the model now carries the systematic pattern p_k (review W4) |
| faults (fine_trim_bit2_doubled, enc_top_end_one, bias_decap_slip; clivern_array: head_dummy_bridged) | 3 of 3, 1 of 1 caught (bias_kick 1.032 mV, trim_monotonic -5.87 %, 650 failed checks; LVS) | met |

docs/results.md holds every check, row and fault of that run as the sign-off's report gives them (written by
docs/results.py from build/signoff/*/report.json); docs/datasheet.md is the datasheet (retyped from the
run at 5f6be23, whose figures the run at 2b435f5 gave again), docs/noise.md the noise estimate's method, docs/review.md the review table,
docs/failures.md the failures met.
Corners: tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ss_hot 1.08 V 85 C, ff_cold 1.32 V -40 C, ff_hot 1.32 V 85 C.
Sources: every analog block in every bench is the sign-off's extraction of its drawn layout: vdl_stage,
tdc_inbuf and tdc_bias capacitance only (each device's fingers joined), vdl_array in clivern and tdc_core in
clivern_array Magic's RC extraction with the rails' and bias lines' resistance kept as a ladder between the
stages (clivern.rails); the model's figures are the model's, from block benches on the same netlists; the
encoder's rows are its RTL and its routed netlist. The encoder's first cells, the kit's sg13g2_buf_1, are the
kit's netlist in clivern's benches and the sign-off's Magic extraction of the kit's layout in clivern_array's
bench.

## Set-up, the main job, the tests

This project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, xschem, Icarus
Verilog, Yosys, OpenROAD with the stock flow scripts under /opt/orfs, and the IHP SG13G2 kit under
$PDK_ROOT (the `chip` machine has them all). Only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss is on the list signoff/pending.

Set-up, two commands (the benches run as modules from the project's root, `python3 -m benches.NAME`):

    python3 -m pip install -e . pytest
    make netlists rtl layout pex

The docs' plots (docs/plots.py, from a run folder) need matplotlib as well (`python3 -m pip install
matplotlib`); `make pictures` redraws the layout pictures with the klayout module ($PYTHON_EXE). CI runs neither.

The main job, the whole circuit at typical (trim search, then 25 conversions from 0 to 420 ps; prints
each interval and its code):

    signoff sim signoff/clivern.toml conv --corner tt

The benches drive start and stop alike, 30 ps edges from 50 ohm on both, and the conversion figures hold
only for edges of the same rate on the two pins: with 30 ps on one and 150 ps on the other the transfer's
offset moves by more than 1 LSB and conversion_tt fails (the datasheet, Pins).

The tests (pytest, then `signoff run` whole on each configuration in signoff/; this is what CI runs):

    make test-all

clivern's sign-off prints as it runs; clivern_array's runs beside it, into build/test-all/clivern_array.log, which
is printed whole after clivern's. Both run to their end, and either failing fails the command.

`.ci/run` installs the Python packages, builds the netlists and the encoder from source and runs that.
While designing, one bench at one corner: `signoff sim signoff/clivern.toml BENCH --corner tt`.

## Run times

Core-minutes by bench, each from one design run on this machine (8 cores, ngspice one thread a run, user
time of `/usr/bin/time signoff sim ...`, with other work on the machine; every block an extraction):

| bench | one run | runs in CI | core-minutes in CI |
|---|---|---|---|
| conv (trim search, 25 conversions, five near cases and their tries; the stream deck at tt) | 56.6 at tt (at f74e2c3, with two lsb, a model and the array bench beside it) | 5 corners | about 200 to 250 |
| arb (one arbiter, bisected to 0.1 ps) | 29.7 for 30 samples at ss_cold (about 1.0 a sample) | 60 samples (tt, ss_cold) | about 50 |
| model, nominal and two samples (trim curves, the array at the model's pair, 24 arbiter slices in six rounds, the lead decks, 40 bias instances) | 24.5 at tt, 23.9 at ss_cold for all three (docs/failures.md F42) | 5 corners | about 120 |
| lsb (trim search, array check, arbiter threshold and resolution) | 7.2 at tt, 6.3 at ss_cold (before this round's runs; not timed again) | 5 corners | about 35 |
| array (clivern_array: the drawn core at codes 0, 8, 15 and the chosen pair) | 6.2 at tt (not timed again) | 5 corners | about 30 |
| kick | 3.0 at tt (not timed again) | 1 | 3 |
| faults: bias_decap_slip (kick at tt) and fine_trim_bit2_doubled (trim_dac) rebuild tdc_bias alone (`make pex-bias`, about 10 s); enc_top_end_one; head_dummy_bridged (clivern_array) | | | about 10 |
| lead, noise, bias_op, bias_mismatch, trim_dac, enc, flow, layout and extraction | under 1 each a corner; flow about 2; `make layout pex` about 4 | | about 20 |

That is about 470 to 520 core-minutes by the design runs' figures; the clean-clone run at 2b435f5 took 512 minutes of user time and 74.2 minutes of wall time on 8 cores for both configurations, builds and the flow included (457 and 73.1 for clivern alone at 0859ecb; 352 and 49.9 at 56c5f14). The plan allows 200 core-minutes and 30 minutes: CI stays over its budget and past what a
2-core machine could finish in 120 minutes (docs/failures.md F28, F34; signoff/pending, ci_core_minutes).
With all eight cores busy this machine counts about 1.4 times the user time of the same deck run alone.
