# clivern

clivern is a vernier time-to-digital converter on IHP SG13G2: a 12 ps LSB over 420 ps, a 6-bit code at
40 MS/s, from 1.08 to 1.32 V and -40 to 85 C. It is the phase detector of the all-digital PLL of a
2.4 GHz low-power radio. A start chain and a stop chain of the same current-starved cells, each on its
own trimmed bias, run side by side; at each of 40 stages a TSPC flip-flop with a static keeper records
whether the start edge is still ahead; a bubble-correcting encoder turns the thermometer into the code.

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

LSB = t1 - t2. Blocks: `xschem/` holds the leaves (tdc_inbuf, vdl_cell, vdl_arb, tdc_bias), `spice/`
the levels above (vdl_stage, vdl_array, tdc_core, clivern), `rtl/` the encoder, `benches/` the benches,
`clivern/` the measurements (Python, tested by pytest), `signoff/` the sign-off configuration and the
pending list, `docs/` the failures met and the review table, `doc/` the second review's cases.

## Results

All figures are from the schematic (no block is drawn yet: every analog block is transistors, the
encoder is its RTL behind its first kit cells), from one whole run of `bash .ci/run` on a clean clone
(`signoff run signoff/clivern.toml`), whose last line was SIGNOFF FAIL: conversion_corners and
bias_headroom missed and were not yet listed. They were then put on signoff/pending; the whole run was
not made again in this session, so that it ends SIGNOFF OPEN is expected, not seen. Corners: tt 1.2 V 27 C, ss_cold 1.08 V
-40 C, ss_hot 1.08 V 85 C, ff_cold 1.32 V -40 C, ff_hot 1.32 V 85 C.

| row (limit) | worst figure (where) | other corners | state |
|---|---|---|---|
| conversion_tt (<= 1 LSB) | 0.79 LSB (tt) | | met |
| conversion_corners (<= 1 LSB) | 1.10 LSB (ss_hot) | 0.52 to 1.06 | missed at ss_hot and ss_cold: pending |
| lsb (10.5 to 13.5 ps) | 11.58 ps (ff_hot) | 11.92 to 12.04 | met |
| full_scale (>= 420 ps) | 458 ps (ff_hot) | 466 to 475 | met |
| valid_time (<= 6 ns) | 4.32 ns (ss_cold) | 2.06 to 4.12 | met |
| power (<= 1.0 mW) | 0.89 mW (tt) | | met |
| arbiter_offset (sigma <= 2 ps) | 1.98 ps (tt, 30 samples) | | met |
| time_noise (stretch, <= 0.3 LSB) | 0.67 LSB (tt), a pessimistic estimate from .noise | | missed (stretch) |
| dnl_yield, inl_yield, model_agreement, inl1_yield | not measured: the model is not built | | pending |
| encoder_bench, encoder_reset, encoder_setup, encoder_hold, encoder_routed | not measured: the encoder's bench and flow are not built | | pending |
| arbiter_hysteresis (project, <= 1 ps) | 0.81 ps (ss_hot) | 0.37 to 0.65 | met |
| arbiter_hysteresis_mismatch (project, <= 1 ps) | 0.70 ps (tt, worst of 30 samples) | | met |
| arbiter_resolution (project, <= 0.5 ns) | 1.36 ns (ss_cold) | 0.40 to 1.06 | missed: pending |
| trim_reach_high (project, >= 14.2 ps) | 16.0 ps (ff_hot) | to 31.5 | met |
| trim_reach_low (project, <= 9.8 ps) | 8.93 ps (ss_cold) | from 5.89 | met |
| trim_monotonic (project, >= 0 %) | 0.46 % (ss_cold) | to 0.67 | met |
| bias_headroom (project, >= 0.05 V) | 0.049 V (ss_hot) | to 0.17 | missed: pending |
| iref_headroom (project, >= 0.25 V) | 0.71 V (ss_cold) | to 1.03 | met |
| bias_kick (project, <= 0.4 mV) | 0.39 mV (tt) | | met |

The codes of the 25 intervals at tt (0 to 420 ps in steps of 17.5 ps), from that run's conv bench:
0 2 3 5 6 7 9 11 12 13 15 16 18 19 21 22 23 25 26 28 29 31 32 34 35; the three intervals set 0.01 ps
beside thresholds 6, 18 and 33 gave 6, 18 and 33. The noise estimate splits as cells 7.7 ps, bias lines
1.6 ps, buffer 1.5 ps, arbiter 0.1 ps (tt). The mismatch budget split between delay cells, arbiters and
bias waits for the model.

## Set-up, the main job, the tests

This project needs `signoff`, the project's sign-off tool, on the PATH, with ngspice 45, xschem, Icarus
Verilog, Yosys and the IHP SG13G2 kit under $PDK_ROOT (the `chip` machine has them all). Only a last line
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every miss is on the list signoff/pending.

Set-up, two commands:

    python3 -m pip install -e . pytest
    make netlists rtl

The main job, the whole circuit at typical (trim search, then 25 conversions from 0 to 420 ps; prints
each interval and its code):

    signoff sim signoff/clivern.toml conv --corner tt

The tests (pytest, then `signoff run` whole on each configuration in signoff/; this is what CI runs):

    make test-all

`.ci/run` installs the Python packages, builds the netlists and the encoder from source and runs that.
While designing, one bench at one corner: `signoff sim signoff/clivern.toml BENCH --corner tt`.

## Run times

Measured on this machine (8 cores):
- one array transient (tdc_core, 6 ns, from its .nodeset start): about 66 s at tt, with other runs beside it;
- one conv run at tt: about 22 minutes of wall time, with two lsb runs beside it (trim search and array check ~4 minutes, then
  four decks of seven conversions side by side, ~1050 s of ngspice time each), about 75 core-minutes;
- one arb sample: about 3 core-minutes; one lsb run: 4 to 6 minutes;
- the whole `bash .ci/run` on a clean clone: 57 minutes (the sign-off's spec check 3328 s), against the
  30 minutes the plan aims at (docs/failures.md F12).
