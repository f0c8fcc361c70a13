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

All figures are from the schematic (no block is drawn yet; every block is transistors, the encoder is
its RTL behind its first kit cells), from the command named, at the corner named. The whole CI run's
table is build/signoff/clivern/spec/table.md after `make test-all`.

| row (limit) | figure | corner | command |
|---|---|---|---|
| conversion_tt (<= 1 LSB) | 0.79 LSB worst of 25 intervals | tt | `signoff sim signoff/clivern.toml conv --corner tt` |
| valid_time (<= 6 ns) | 2.78 ns | tt | the same run |
| power (<= 1.0 mW) | 0.87 to 0.91 mW (four decks) | tt | the same run |
| lsb (10.5 to 13.5 ps) | 12.11 ps; 11.92 ps; 11.94 ps | tt; ss_cold; ff_hot | `signoff sim signoff/clivern.toml lsb --corner C` |
| full_scale (>= 420 ps) | 478 ps; 466 ps; 472 ps | tt; ss_cold; ff_hot | the same runs |
| arbiter_offset (sigma <= 2 ps) | 1.13 ps over 6 samples | tt | `signoff sim signoff/clivern.toml arb --samples 6` |
| time_noise (stretch, <= 0.3 LSB) | 0.67 LSB, a pessimistic estimate from .noise | tt | `signoff sim signoff/clivern.toml noise --corner tt` |
| arbiter_hysteresis (project, <= 1 ps) | 0.39 ps; 0.65 ps; 0.48 ps | tt; ss_cold; ff_hot | lsb runs above |
| arbiter_resolution (project, <= 0.5 ns) | 0.63 ns; 1.36 ns; 0.41 ns: missed, pending | tt; ss_cold; ff_hot | lsb runs above |
| dnl_yield, inl_yield, model_agreement | not built: the model | | |
| encoder_* | not built: the encoder's bench and flow | | |

The codes of the 25 intervals at tt (0 to 420 ps in steps of 17.5 ps), from the conv run above:
0 2 3 4 6 7 9 11 12 13 15 16 17 19 21 22 23 25 26 28 29 31 32 33 35.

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

Measured on this machine (8 cores) while other simulations ran beside them:
- one array transient (tdc_core, 6 ns, from its .nodeset start): about 66 s at tt;
- one conv run at tt: about 22 minutes of wall time (trim search and array check ~4 minutes, then four
  decks of seven conversions side by side, ~1050 s of ngspice time each): about 75 core-minutes;
- one arb sample: about 3 core-minutes (30 samples in the sign-off); one lsb run: 4 to 6 minutes.
The conv runs at five corners dominate CI, which therefore takes about an hour on 8 cores, over the
30 minutes the plan aims at (signoff/pending is silent on it: it is no row; docs/failures.md F12).
