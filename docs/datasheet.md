# clivern: vernier time-to-digital converter, 12 ps LSB, 6-bit, 40 MS/s, IHP SG13G2

Datasheet, first cut. Run C is the clean-clone run at 3b9b1a0 (docs/results.md holds all its rows; the
README's Results its main figures); the rows of the tables below that name run A are from the earlier run at
a76656f and are not yet retyped from run C, whose main figures differ by a few hundredths (the arbiter was
redrawn between them: docs/failures.md F25). Every figure names its source and the run that made it (see Sources and runs at
the end). Figures marked *awaiting the model bench* do not exist yet. The figures are those of one
sign-off run that ended **SIGNOFF FAIL**; the rows that are unmet, undecided or pending are listed under
Open rows.

## Features

12 ps LSB over 0 to 420 ps (full scale 468 to 479 ps) · 6-bit binary code, 0 to 40 · 40 MS/s ·
1.08 to 1.32 V, -40 to 85 C · two-chain vernier of 40 current-starved stages, one regenerative arbiter
with a static keeper a stage · 4-bit coarse trim (start chain) and 4-bit fine trim (stop chain) from one
cascoded bias · bubble-correcting encoder with output register, asynchronous reset · 0.69 mW analog
power at 1.2 V and 27 C · stage array 729.2 x 51.0 um · the phase detector of the all-digital PLL of a
2.4 GHz low-power radio.

## Block diagram

```
                50 ohm, real edges                         vdda
 start --->[ tdc_inbuf ]--s0--> vdl_cell --> vdl_cell --> ... --> vdl_cell --> dummy    start chain, t1 a stage
 stop  --->[  matched  ]--p0--> vdl_cell --> vdl_cell --> ... --> vdl_cell --> dummy    stop chain,  t2 < t1
                                   | s1,p1      | s2,p2              | s40,p40
                                vdl_arb      vdl_arb      ...     vdl_arb     D = s_k, CLK = p_k
                                   | q1         | q2                 | q40    1 = start ahead at stage k
 iref --->[ tdc_bias ]--> vbn_s, vbp_s (start chain)   vbn_p, vbp_p (stop chain)
 trim_s[3:0] (coarse), trim_p[3:0] (fine) --^
          ----------------------------- tdc_core (vdda) -----------------------------
                                   q40..q1 --> sg13g2_buf_1 x 40 --> [ tdc_enc: majority of three,
 clk, rst_n ------------------------------------------------------->   ones count, register ] --> code[5:0]
          ----------------------------- encoder (vddd) ------------------------------
```

LSB = t1 - t2. Stage k compares the start edge, delayed k*t1, with the stop edge, delayed k*t2; with the
input buffer's lead L = LSB/2 + t_su the transfer is mid-tread: q_k = 1 when T > (k - 1/2)*LSB, and
code = round(T / LSB) clipped to 0..40; T <= 0 gives 0. The arbiter is a 22-device latching mutex, not
the TSPC flip-flop that the specification names (signoff/pending, arbiter_tspc; docs/failures.md F18, F19).

## Pins

| pin | direction | level | meaning |
|---|---|---|---|
| start | input | CMOS, 0 to vdda | reference edge: a conversion starts on its rising edge; 50% duty at 40 MHz (high 12.5 ns) |
| stop | input | CMOS, 0 to vdda | the next DCO edge, gated outside the IP: rises T after start, falls with start; T < 0 is legal and gives code 0 |
| iref | input, current | 10 uA sunk into the pin, from a source with about 1 pF of its own and of wire to ground (as every bench feeds it) | the bias's reference; the pin sits at 0.298 V at tt, and at least 0.73 V below vdda at every corner, so a real current source can feed it |
| trim_s[3:0] | input, static | CMOS, 0 or vdda | coarse trim of the start chain: a higher code gives more current, a shorter t1 and a smaller LSB |
| trim_p[3:0] | input, static | CMOS, 0 or vdda | fine trim of the stop chain: a higher code gives a shorter t2 and a larger LSB |
| clk | input | CMOS, 0 to vddd | the reference inverted: its rising edge (as start and stop fall) registers the code |
| rst_n | input | CMOS, 0 to vddd | asynchronous, active low: clears code |
| code[5:0] | output | CMOS, 0 to vddd | binary count of the stages that hold 1 after bubble correction, 0 to 40 (41 to 63 never occur) |
| vdda | supply | 1.08 to 1.32 V | analog macro: input buffer, both chains, arbiters, bias |
| vddd | supply | 1.08 to 1.32 V | encoder and its 40 input buffers (sg13g2_buf_1) |
| vss | ground | 0 V | common ground |

Sources of the pin figures: iref pin voltage 0.298 V from the conv bench's power deck (extracted stage,
run A, tt); iref headroom 0.734 V least (ss_cold), from bias_op (tdc_bias schematic, run A, every corner).
The input capacitance of start, stop, clk and rst_n and the code outputs' drive are not characterised: in
every bench clk and rst_n enter the encoder's RTL through ideal bridges, and the code is read through them.

## Supplies and operating range

| quantity | range | note |
|---|---|---|
| vdda, vddd | 1.08 to 1.32 V | equal in every bench; the power row reads vdda alone |
| temperature | -40 to 85 C | |
| iref | 10 uA, sunk | from outside the IP; its power (vdda x iref) counts in the macro's |
| conversion rate | 40 MS/s | one conversion a 25 ns period |
| input interval T | 0 to 420 ps in the specification; the code reaches 40 at the full scale, 468 to 479 ps | T < 0 gives 0 |

Corners simulated: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff,
1.32 V, -40 C), ff_hot (ff, 1.32 V, 85 C); slow corners with the kit's worst-case-speed passives, fast
ones with best-case. The crossings outside CI (slow and cold at 1.32 V, fast and hot at 1.08 V, sf, fs,
passives against transistors) are in docs/crossings.md, on the schematic.

## Timing of one conversion

As the conv bench drives it (benches/conv.py): start rises at 0.5 ns, stop T later; both stay high
12.5 ns and fall as clk rises; the code is read 0.25 ns after the clk edge; every edge is 30 ps from a
50 ohm source; rst_n is released at 0.3 ns; one conversion a 25 ns period (40 MS/s). Drawn as in a
stream, where clk is the reference inverted; each of the bench's decks is one conversion from the rest
state, with clk low until it rises at 13.0 ns.

```
time, ns      0.3  0.5   0.5+T               0.5+T+valid         13.0  13.25 read               25.5
              |    |     |                   |                   |     |                        |
rst_n     ____/"""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""
start     _________/"""""""""""""""""""""""""""""""""""""""""""""\______________________________/"""""""""""
stop      _______________/"""""""""""""""""""""""""""""""""""""""\____________________________________/"""""
q[40:1]   ==== last =====X//// settling /////X============ static, held by the keepers =========X///////////
clk       """""""""\_____________________________________________/""""""""""""""""""""""""""""""\___________
code[5:0] ================== last conversion's code ==============X========= this code =====================
```

| interval | figure | source, run |
|---|---|---|
| stop edge (50%) to the last q within 10% of a rail ("valid") | at most 6 ns (row valid_time); 4.25 ns worst (ss_cold), 1.97 to 3.89 ns elsewhere | extracted stage, run A, conv at every corner |
| start and stop high | 12.5 ns; both chains return low within the low half; q holds | bench stimulus |
| clk rising to code read by the bench | 0.25 ns | bench stimulus; the encoder is its RTL here, so the routed encoder's clock-to-output delay is not in it |
| encoder setup and hold slack at 25 ns, 5% derate | setup 1.504 ns (slow Liberty), hold 0.107 ns (fast Liberty) | routed encoder, run A, flow |

## Trim

Each chain's starving current is I_base + code * I_step from the one reference: trim_s (coarse) steers a
shift current that sets the start chain's vbp_s apart from the shared vbp diode, trim_p (fine) is a
cascoded NMOS DAC of unit instances into the stop chain's vbn. The trim acts on the chains only, never on
the arbiters. The procedure, as the benches run it (clivern/trim.py, architecture: Trim):

1. On a three-stage slice (driver, stage under test, load; stop launched 1000 ps after start so every
   arbiter sees D first), one short transient per code gives t1(code) and t2(code), 16 codes a chain.
2. The pair: at tt the one whose predicted worst |code - T/12 ps| over a dense sweep of 0 to 420 ps
   (0.25 ps steps, never the test's 25 intervals) is least, then the LSB nearest 12 ps; at every other
   corner the LSB nearest 12 ps.
3. The whole array at that pair gives its thresholds T_k; the pair is chosen again from them (each
   candidate's thresholds predicted as T_k + k * (LSB(candidate) - LSB(measured))), and the array is
   measured again where the pair changed.

An on-chip calibration is not part of this IP: the trim bits are pins.

| corner | pair (trim_s, trim_p) | LSB of the array at the pair | coarse step (least to most) | fine step (least to most) | fine span |
|---|---|---|---|---|---|
| tt | (10, 12) | 11.846 ps | 0.68 to 1.98 ps | 0.040 to 0.215 ps | 1.97 ps |
| ss_cold | (12, 14) | 12.151 ps | 0.87 to 3.45 ps | 0.056 to 0.563 ps | 5.43 ps |
| ss_hot | (9, 12) | 12.103 ps | 0.66 to 1.96 ps | -0.032 to 0.153 ps | 1.26 ps |
| ff_cold | (10, 6) | 11.981 ps | 0.64 to 1.79 ps | 0.065 to 0.320 ps | 3.71 ps |
| ff_hot | (8, 7) | 11.957 ps | 0.58 to 1.18 ps | -0.029 to 0.178 ps | 1.09 ps |

Source: extracted stage, run A, lsb at each corner (the step and span columns are differences of the
slice delays that it printed). The fine steps below zero at ss_hot and ff_hot (t2 a few hundredths of a
ps longer at the next code) are delay differences of the slice, near its time resolution (about 0.03 ps,
signoff/clivern.toml, [spice]); the DAC's current rises at every step (row trim_monotonic, 1.36% least).
At ss_cold the fine step from code 7 to 8 is 0.056 ps against 0.36 ps on average, and the pair grid
within 1 ps of 12 ps is 0.307 ps there (the row trim_grid is judged at tt alone: 0.148 ps).

## Electrical characteristics

The specification's rows, locked in signoff/clivern.limits.toml. Source: **X** the whole circuit or a
slice of it with the drawn stage's extraction (vdl_stage, capacitance only) in every stage, tdc_inbuf and
tdc_bias as schematics, sg13g2_buf_1 the kit's transistor netlist; **S** schematic; **M** model;
**L** logic (RTL in Icarus, or the routed encoder). Run A is the clean-clone sign-off run (Sources and runs).

| row | limit | figure (worst, where) | other corners | source | run | state |
|---|---|---|---|---|---|---|
| conversion_tt: 25 intervals 0 to 420 ps, worst \|code - T/12 ps\| | <= 1 LSB | 1.000 LSB (tt): 36 for 35 at 420 ps | | X | A, conv, tt | met, at the limit |
| conversion_corners: the same against the corner's own end-point line | <= 1 LSB | 0.612 LSB (ss_cold) | 0.610 ss_hot, 0.582 tt, 0.526 ff_cold, 0.512 ff_hot | X | A, conv, every corner | met |
| lsb: mean LSB at the best trim | 10.5 to 13.5 ps | 11.846 ps (tt) | 12.151 ss_cold, 12.103 ss_hot, 11.981 ff_cold, 11.957 ff_hot | X | A, lsb, every corner | met |
| full_scale: interval at which the code reaches its top | >= 420 ps | 467.98 ps (tt) | 479.34 ss_cold, 474.94 ff_cold, 474.75 ss_hot, 472.44 ff_hot | X | A, lsb, every corner | met |
| dnl_yield: instances with every \|DNL\| < 1 LSB, 1000 after trim | >= 99 % | 100 % in every sample | two samples at each of five corners | M | C, model | met |
| inl_yield: \|INL\| <= 2 LSB, end-point line | >= 99 % | 100 % in every sample | two samples at each of five corners | M | C, model | met |
| model_agreement: model mean LSB against the array's | <= 3 % | 0.80 % (ff_cold) | 0.16 ff_hot, 0.29 ss_cold, 0.36 ss_hot, 0.44 tt | M and X | C, model | met |
| arbiter_offset: sigma of one arbiter's threshold, 30 fixed-seed samples | <= 2 ps | none: sample 29 of 30 at tt stopped ('Timestep too small', docs/failures.md F24) | earlier 0.82 ps (30 samples, S, run B) | X | A, arb, tt | undecided: a fail, not on the pending list |
| valid_time: stop edge to the last q settled | <= 6 ns | 4.249 ns (ss_cold) | 3.893 ss_hot, 2.642 tt, 2.111 ff_cold, 1.974 ff_hot | X | A, conv, every corner | met |
| power: analog macro at 40 MS/s, 1.2 V, 27 C | <= 1.0 mW | 0.693 mW (tt) | | X | A, conv (power deck), tt | met |
| time_noise (stretch): single-shot noise, an estimate from .noise | <= 0.3 LSB rms | 0.664 LSB (7.97 ps, tt), an estimate | | S (.noise of vdl_cell, vdl_arb, tdc_inbuf, tdc_bias; slews from X) | A, noise, tt | missed (stretch) |
| inl1_yield (stretch): \|INL\| <= 1 LSB | >= 99 % | 92.3 % (ss_hot sample 2) | 93.8 to 97.0 at ss_cold and ss_hot; 99.0 to 100 at tt and the fast corners | M | C, model | missed (stretch) |
| encoder_bench: failed checks against the reference model | 0 | 0 | | L (RTL) | A, enc | met |
| encoder_reset: unknown output bits after reset | 0 | 0 | | L (RTL) | A, enc | met |
| encoder_setup: worst setup slack, slow and fast Liberty, 5% derate | >= 0 ns | 1.504 ns (slow) | 4.226 fast | L (routed) | A, flow | met |
| encoder_hold: worst hold slack, the same | >= 0 ns | 0.107 ns (fast) | 0.439 slow | L (routed) | A, flow | met |
| encoder_routed: routing, DRC and antenna violations | 0 | 0 | | L (routed) | A, flow | met |
| clivern_array lsb: the whole drawn array's extraction in tdc_core | 10.5 to 13.5 ps | none: the configuration did not run in run A | | extracted array | | not run |

The sign-off's own table of run A (spec/table.md) prints the X rows as "on the schematic"; the netlist
it gave the benches for vdl_stage is the project's extraction (its first line: "vdl_stage, extracted by
the project"), and the conv, lsb, arb, lead and kick benches instantiate vdl_stage. The whole drawn
array's own extraction (wires between stages included) is simulated only in clivern_array's row.

### The project's own rows (the architecture's budgets)

| row | limit | figure (worst, where) | other corners | source | run | state |
|---|---|---|---|---|---|---|
| arbiter_hysteresis: threshold after a 1 less after a 0 | <= 1 ps | 0.215 ps (ss_cold) | 0.134 ss_hot, 0.089 ff_hot, 0.075 tt, 0.060 ff_cold | X | A, lsb | met |
| arbiter_hysteresis_mismatch: the same in each sample, tt and ss_cold | <= 1 ps | none: one sample at each corner stopped | | X | A, arb | undecided: a fail |
| arbiter_offset_budget: offset sigma at tt | <= 1.3 ps | none: as arbiter_offset | | X | A, arb | undecided: a fail |
| arbiter_offset_slow: offset sigma at ss_cold | <= 1.6 ps | none: sample 15 of 30 stopped | earlier 1.25 ps (8 samples, S, docs/failures.md F18) | X | A, arb | undecided: a fail |
| arbiter_resolution: settle at threshold +-0.012 ps | <= 0.5 ns | 0.539 ns (ss_hot) | 0.501 ss_cold, 0.339 tt, 0.268 ff_cold, 0.245 ff_hot | X | A, lsb | missed: pending |
| near_case_skew: near cases' distance from their threshold | <= 0.1 ps | 0.564 ps (ss_cold) | 0.369 ff_cold, 0.222 ss_hot, 0.178 tt, 0.101 ff_hot | X | A, conv | missed: pending |
| cell_lead_shift: a cell's delay change with the other edge 0 to 200 ps behind | <= 0.5 ps | 0.319 ps (ss_hot) | 0.309 ss_cold, 0.220 tt, 0.149 ff_cold, 0.149 ff_hot | X | A, lead | met |
| trim_reach_high: LSB at trim (0, 15) | >= 16.8 ps | 20.08 ps (ff_hot) | 25.15 to 39.21 | X | A, lsb | met |
| trim_reach_low: LSB at trim (15, 0) | <= 7.2 ps | 6.14 ps (ff_hot) | 3.89 to 6.13 | X | A, lsb | met |
| trim_grid: largest gap between pair LSBs within 1 ps of 12 ps | <= 0.2 ps | 0.148 ps (tt) | | X | A, lsb, tt | met |
| trim_monotonic: least step of a chain's current | >= 0 % | 1.358 % (ss_hot) | to 1.598 | S (tdc_bias) | A, trim_dac | met |
| bias_ratio_sigma: LSB error from the bias's mismatch, before trim | <= 0.4 ps | 1.262 ps (tt, 30 samples) | | S (tdc_bias) | A, bias_mismatch, tt | missed: pending |
| bias_headroom: least Vds - Vdsat of the mirrors | >= 0.05 V | 0.056 V (ff_hot) | 0.060 ss_hot to 0.132 tt | S (tdc_bias) | A, bias_op | met |
| iref_headroom: vdda less the iref pin | >= 0.25 V | 0.734 V (ss_cold) | 0.773 to 1.069 | S (tdc_bias) | A, bias_op | met |
| bias_kick: a bias line's disturbance as an edge passes | <= 0.4 mV | 0.294 mV (tt) | | X (42 stages) | A, kick, tt | met |

## Mismatch error budget

Per code, DNL's sigma splits between the stage it adds and the two arbiters that bound it:

    sigma_DNL^2 = sigma_stage^2 + 2 sigma_arb^2        sigma_stage = sigma(t1_k - t2_k), sigma_arb = sigma(o_k)

End-point INL grows as a pinned random walk of sigma_stage, plus sigma_arb. The bias moves a whole chain,
so its mismatch is a gain error that the trim removes; what remains is the trim's resolution and, for an
instance beyond the trim's reach, a clipped code. Noise blurs a transition but does not move it: DNL and
INL come from mean thresholds, and noise is its own figure (time_noise).

| contributor | what it moves | budget, tt / slowest corner (architecture) | measured sigma | share of sigma_DNL^2 |
|---|---|---|---|---|
| delay cells (sigma_stage) | each code's width | 1.0 ps / 1.4 ps | *awaiting the model bench* (M: 40 independent stages of the run's draw) | *awaiting the model bench* |
| arbiters (sigma_arb) | each threshold | 1.3 ps / 1.6 ps | no figure in run A (X: a sample errored at tt and at ss_cold); 0.82 ps at tt (S, run B, 30 samples); 1.25 ps at ss_cold (S, 8 samples, docs/failures.md F18) | *awaiting the model bench* |
| bias (chain ratio) | the LSB before trim (gain) | ratio 0.5 %, about 0.4 ps of LSB | 1.26 ps of LSB (S, tdc_bias, run A, bias_mismatch, 30 samples at tt) | none after trim by construction; the share of instances that the trim cannot reach: *awaiting the model bench* |
| trim resolution | the LSB after trim | pair grid 0.2 ps at tt | 0.148 ps grid at tt (X, run A, lsb) | *awaiting the model bench* |
| total sigma_DNL | | <= 2.6 ps (0.22 LSB) at the slowest corner | *awaiting the model bench* | 100 % |

Run C, the model (M) in its mismatch samples (two a corner; the stages the extraction): sigma of a stage
0.97 and 1.14 ps at tt, 1.25 and 1.41 ps at ss_cold, 1.24 and 1.45 ps at ss_hot, 0.84 to 1.10 ps at the fast
corners; sigma of an arbiter (12 slices, after a 0) 0.74 and 0.81 ps at tt, 1.15 and 1.28 ps at ss_cold, 1.21
and 1.37 ps at ss_hot, 0.57 to 0.65 ps at the fast corners; sigma_DNL 0.117 and 0.135 LSB at tt, at most 0.194
LSB (2.3 ps) at ss_hot. Shares of the DNL variance: cells 47 and 49 %, arbiters 53 and 51 % at tt; cells 35 to
37 %, arbiters 63 to 65 % at the slow corners; the bias 0 % (a gain error, which the end-point line removes).

## Noise (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the time noise is an
estimate from .noise at frozen switching points, pessimistic by construction (benches/noise.py): cells
7.74 ps (80 cells), bias lines 1.46 ps, input buffer 1.22 ps, arbiter 0.21 ps; 7.97 ps in all, 0.664 LSB
rms (S: .noise and delay sensitivities of the schematic leaves vdl_cell, vdl_arb, tdc_inbuf and tdc_bias,
the slews from a slice with the extracted stage; run A, noise, tt).

## Layout

| block | size | source |
|---|---|---|
| vdl_stage (start cell, stop cell, arbiter) | 16.8 x 51.0 um (857 um2) | drawn layout, build/layout/vdl_stage.gds of run A (`make layout`, layout/vdl_array.tcl), bounding box read with KLayout |
| vdl_array (40 stages, an end dummy at each end, bias decoupling cmim at both ends) | 729.2 x 51.0 um (0.0372 mm2; budget 0.04 mm2): 42 stages of 16.8 um abutted, 11.8 um of decoupling at each end | drawn layout, build/layout/vdl_array.gds of run A, the same way |
| tdc_inbuf, tdc_bias, encoder | not drawn: the macro's area (budget 0.08 mm2) is not known | |

![the drawn stage array](layout_array.png)

docs/layout_array.png: the drawn array whole (top) and its head end magnified (bottom). DRC, LVS and the
array's own extraction are checked in `signoff run signoff/clivern_array.toml`, which did not run in run
A. The interleaving of the two chains' starving devices and cmim that the architecture plans is not drawn
(signoff/pending, layout_interleave).

## Figures

Drawn by `python3 docs/plots.py RUNFOLDER --run TEXT` from a sign-off run folder; the PNGs are generated
(their metadata says so and names the run), and are redrawn, never edited.

![transfer at tt](transfer_tt.png)

docs/transfer_tt.png (generated by docs/plots.py from run A): code against interval at tt, the 25
intervals and the three near cases, with the ideal code round(T/12 ps) and the converter's own end-point
line (T_1 5.75 ps, T_40 466.58 ps, 11.816 ps a code); below, the error against each. Source X, run A,
conv at tt.

![LSB against trim code](lsb_trim.png)

docs/lsb_trim.png (generated by docs/plots.py from run A): the slice's LSB against each chain's trim code,
the other chain at the chosen code, at every corner, and the whole array's LSB at the chosen pair.
Source X, run A, lsb at each corner.

docs/model_linearity.png (DNL and INL of the model's instances at each corner, from model_result.npz):
*awaiting the model bench*; `docs/plots.py` reports the missing file and draws the other two.

## Open rows

In run A (signoff/pending holds each pending row's reason):
- undecided, and not on the pending list: arbiter_offset, arbiter_offset_budget, arbiter_offset_slow and
  arbiter_hysteresis_mismatch: one arb sample at tt (29) and one at ss_cold (15) stopped with 'Timestep
  too small' (docs/failures.md F24); these made the run's SIGNOFF FAIL.
- pending, no bench yet: dnl_yield, inl_yield, model_agreement, and the stretch row inl1_yield (the model).
- missed, pending: arbiter_resolution (0.539 ns at ss_hot), near_case_skew (0.564 ps at ss_cold),
  bias_ratio_sigma (1.26 ps).
- missed, stretch: time_noise (0.664 LSB, an estimate).
- met at its limit: conversion_tt (1.000 LSB at tt, the interval at 420 ps).
- not run: clivern_array (DRC, LVS, the extracted array's lsb).
- parts of the specification not met: the arbiter is not a TSPC flip-flop (arbiter_tspc); the stage's
  interleaving (layout_interleave); CI's core-minutes (ci_core_minutes); the trim reach and the kick at
  the crossings (crossing_trim_reach, crossing_bias_kick); the model and its planted fault (model,
  fault_model).

## Sources and runs

- **Run A**: `CI=true bash .ci/run` on a clean clone at commit a76656f (pytest, then `signoff run
  signoff/clivern.toml`; clivern_array did not run), ending SIGNOFF FAIL; 24.9 minutes of wall time and
  183 minutes of user time. Its figures are in build/signoff/clivern/ of that clone: spec/values.csv,
  and each bench's printed figures in spec/BENCH/CORNER[_sample_N]/command.log. Netlists: vdl_stage
  from its layout's extraction (`make layout pex`, capacitance only, fingers joined by clivern/pex.py);
  tdc_inbuf, tdc_bias, vdl_cell and vdl_arb from their xschem schematics; the encoder its RTL
  (rtl/tdc_enc.sv) in Icarus and, for slack, the routed netlist of flow/flow.sh.
- **Run B**: `bash .ci/run` on a clean clone at commit c60b716, every block a schematic (the README's
  table), ending SIGNOFF OPEN.
- **Model runs**: *awaiting the model bench*.
