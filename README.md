# clivern

clivern is a vernier time-to-digital converter on IHP SG13G2: a 12 ps LSB over 420 ps, a 6-bit code at
40 MS/s, from 1.08 to 1.32 V and -40 to 85 C. It is the phase detector of the all-digital PLL of a
2.4 GHz low-power radio. A start chain and a stop chain of the same current-starved cells, on one cascoded
bias with a coarse trim on the start chain and a fine trim on the stop chain, run side by side; at each of
40 stages an arbiter with a static keeper records whether the start edge is still ahead; a
bubble-correcting encoder turns the thermometer into the code. The specification names a TSPC flip-flop
as the arbiter; the converter carries a 20-device latching mutex, which met the arbiter's budgets where a
TSPC cell of the same size did not (docs/failures.md F18, F19): that deviation waits for a review and
stands in signoff/pending (arbiter_tspc).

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
tdc_core, clivern), `layout/` the drawn stage and its 42-stage array (one Magic Tcl script with the kit's
device generators, `make layout`; `make pex` extracts them through the sign-off and joins each device's
fingers, clivern/pex.py), `rtl/` the encoder, `benches/` the benches, `flow/` the encoder's OpenROAD flow,
`crossings/` the block benches at the crossings (outside CI, `make crossings`, docs/crossings.md),
`clivern/` the measurements (Python, tested by pytest), `signoff/` the sign-off configurations (clivern,
and clivern_array for the drawn array alone) and the pending list, `docs/` the failures met, the review
table, the crossings and pictures of the layout (docs/layout_stage.png, docs/layout_array.png), `doc/`
the second review's cases.

The drawn stage is 16.8 x 51.0 um; the array 729.2 x 51.0 um (0.037 mm2), DRC clean and matched (LVS) in
`signoff run signoff/clivern_array.toml`. Every bench of clivern that lists vdl_stage simulates its
extraction (capacitance only); tdc_inbuf and tdc_bias are not drawn and simulate their schematics.

The datasheet, with each figure's source and run: docs/datasheet.md (plots by `python3 docs/plots.py RUNFOLDER`).

## Results

The latest clean-clone run (`bash .ci/run` at commit a76656f, the stage drawn and every bench of clivern on
its extraction) ended **SIGNOFF FAIL**: two of the arb bench's 60 mismatch runs stopped with a time-step
error (docs/failures.md F24), and clivern_array did not run. Its figures on the extracted stage:
conversion_tt 1.0 LSB (tt, on the edge), conversion_corners 0.612 LSB (ss_cold), lsb 11.85 to 12.15 ps,
full_scale >= 468 ps, valid_time 4.25 ns (ss_cold), power 0.693 mW (tt), arbiter_resolution 0.5386 ns
(ss_hot, missed: pending), near_case_skew 0.564 ps (ss_cold, pending), cell_lead_shift 0.319 ps (ss_hot),
trim_grid 0.148 ps, bias_headroom 0.056 V, bias_kick 0.294 mV (tt), 24.9 minutes and 183 core-minutes in
all. The table below is the earlier schematic run.

All figures are from the schematic (no block is drawn yet: every analog block is transistors, the
encoder is its RTL behind its first kit cells, and the encoder's own rows are from its RTL and its routed
netlist), from one whole run of `bash .ci/run` on a clean clone at commit c60b716
(`signoff run signoff/clivern.toml`), whose last line was SIGNOFF OPEN: every miss is on signoff/pending.
Corners: tt 1.2 V 27 C, ss_cold 1.08 V -40 C, ss_hot 1.08 V 85 C, ff_cold 1.32 V -40 C, ff_hot 1.32 V 85 C.

| row (limit) | worst figure (where) | other corners | state |
|---|---|---|---|
| conversion_tt (<= 1 LSB) | 0.50 LSB (tt) | | met |
| conversion_corners (<= 1 LSB, the corner's own end-point line) | 0.585 LSB (ss_hot) | 0.496 to 0.557 | met |
| lsb (10.5 to 13.5 ps) | 11.81 ps (ss_cold) | 11.86 to 12.05 | met |
| full_scale (>= 420 ps) | 465.5 ps (ss_cold) | 468.6 to 475.9 | met |
| valid_time (<= 6 ns) | 4.25 ns (ss_cold) | 1.99 to 3.87 | met |
| power (<= 1.0 mW) | 0.702 mW (tt) | | met |
| arbiter_offset (sigma <= 2 ps) | 0.82 ps (tt, 30 samples) | | met |
| time_noise (stretch, <= 0.3 LSB) | 0.69 LSB (tt), a pessimistic estimate from .noise | | missed (stretch) |
| dnl_yield, inl_yield, model_agreement, inl1_yield | not measured: the model is not built | | pending |
| encoder_bench (0 failures), encoder_reset (0 unknown bits) | 0, 0 (RTL, Icarus) | | met |
| encoder_setup, encoder_hold (>= 0 ns, slow and fast Liberty, 5% derate) | 1.504 ns, 0.107 ns (routed, OpenRCX) | | met |
| encoder_routed (0 violations) | 0 | | met |
| arbiter_hysteresis (project, <= 1 ps) | 0.28 ps (ss_hot) | 0.09 to 0.20 | met |
| arbiter_hysteresis_mismatch (project, <= 1 ps) | 0.25 ps (tt, worst of 30 samples) | | met |
| arbiter_resolution (project, <= 0.5 ns, 0.012 ps from threshold) | 0.4999 ns (ss_cold), read on the simulator's time points, about 20 ps apart there | 0.24 to 0.46 | met, on the edge |
| near_case_skew (project, <= 0.1 ps) | 0.194 ps (ss_cold) | 0.050 to 0.156 | missed: pending |
| trim_reach_high (project, >= 16.8 ps) | 19.65 ps (ff_hot) | to 36.9 | met |
| trim_reach_low (project, <= 7.2 ps) | 6.04 ps (ff_hot) | from 2.71 | met |
| trim_grid (project, <= 0.2 ps at tt) | 0.161 ps (tt) | | met |
| trim_monotonic (project, >= 0 %) | 1.36 % (ss_hot) | to 1.60 | met |
| bias_ratio_sigma (project, <= 0.4 ps) | 1.26 ps (tt, 30 samples) | | missed: pending |
| bias_headroom (project, >= 0.05 V) | 0.056 V (ff_hot) | to 0.132 | met |
| iref_headroom (project, >= 0.25 V) | 0.73 V (ss_cold) | to 1.07 | met |
| bias_kick (project, <= 0.4 mV) | 0.396 mV (tt, the array's real loads) | | met |

The codes of the 25 intervals at tt (0 to 420 ps in steps of 17.5 ps), from that run's conv bench:
0 1 3 4 6 7 9 10 12 13 15 16 18 19 20 22 23 25 26 28 29 31 32 34 35, at trim (9, 10); the converter's own
end-point line ran from T_1 = 5.78 ps to T_40 = 474.47 ps (12.02 ps a code). The near cases landed
0.041, 0.032 and 0.050 ps from the arbiters' thresholds at stages 6, 18 and 33 at tt (0.19 ps at ss_cold).
The noise estimate splits as cells 7.96 ps, bias lines 1.54 ps, buffer 1.48 ps, arbiter 0.21 ps (tt).
The mismatch budget split between delay cells, arbiters and bias waits for the model.

## Set-up, the main job, the tests

This project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, xschem, Icarus
Verilog, Yosys, OpenROAD with the stock flow scripts under /opt/orfs, and the IHP SG13G2 kit under
$PDK_ROOT (the `chip` machine has them all). Only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss is on the list signoff/pending.

Set-up, two commands (the benches run as modules from the project's root, `python3 -m benches.NAME`):

    python3 -m pip install -e . pytest
    make netlists rtl layout pex

The main job, the whole circuit at typical (trim search, then 25 conversions from 0 to 420 ps; prints
each interval and its code):

    signoff sim signoff/clivern.toml conv --corner tt

The tests (pytest, then `signoff run` whole on each configuration in signoff/; this is what CI runs):

    make test-all

`.ci/run` installs the Python packages, builds the netlists and the encoder from source and runs that.
While designing, one bench at one corner: `signoff sim signoff/clivern.toml BENCH --corner tt`.

## Run times

Measured on this machine (8 cores), ngspice one thread a run:
- one conversion of the whole circuit (one deck from the rest state, 13.25 ns): about 32 s at tt with
  KLU, 36 s with Sparse 1.3 (57 s with the first-cut 37-device arbiter, 130 s for a whole 25 ns period in
  a stream before: F16);
- one conv run at tt alone (`signoff sim signoff/clivern.toml conv --corner tt`): 9.5 minutes of wall
  time, 26 core-minutes (trim search and array check about 3 minutes, then about 40 decks four at a
  time); at ss_cold, before KLU, 12 minutes and 28 core-minutes;
- one lsb run: 3 to 5 core-minutes; one arb sample: about 50 s of ngspice time (30 samples: 25 core-minutes);
  the encoder's flow: 2 minutes; every other bench under a minute a corner, kick about 2 minutes.
- the whole `bash .ci/run` on a clean clone: 29.2 minutes of wall time and 213 minutes of user time in
  all (simulation, the flow, Python) at commit c60b716; 26.8 minutes and 197 minutes at 53a382d, whose
  changes were docs only (SIGNOFF OPEN both times). That is the 200 core-minutes that CI may take, with no
  margin: a 2-core machine would need 100 to 107 minutes (signoff/pending, ci_core_minutes).

Core-minutes by bench in that run, shared out by each bench's ngspice time (the sign-off's report gives
the spec check's time as a whole, and the processes ran about 2.3 times oversubscribed, so these are that
run's user time split in proportion): conv about 171 (five corners), arb about 23 (30 samples), lsb about
16 (five corners); noise, trim, bias_op, bias_mismatch, kick, enc, flow and the two faults about 4 together.
