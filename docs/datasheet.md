# clivern: vernier time-to-digital converter, 12 ps LSB, 6-bit, 40 MS/s, IHP SG13G2

Datasheet, first cut. Every figure is from run E, the clean-clone run at da31ae1 (Sources and runs at the
end), unless it names another source; each figure names its source (model, schematic or extracted layout)
and the bench that made it. In run E clivern ended **SIGNOFF OPEN**: every row of the specification was
met but its stretch row inl1_yield, and four of the project's own rows were missed and are on
signoff/pending (arbiter_offset_slow, arbiter_resolution, near_case_skew, bias_ratio_sigma).
clivern_array ended **SIGNOFF OPEN**: its DRC, LVS, extraction and planted fault passed, and its one row,
lsb, is within its limit in figure but is not met after extraction, since tdc_inbuf and tdc_bias, which
its bench simulates around the drawn array, are not drawn (signoff/pending). Open rows lists them all.

## Features

12 ps LSB over 0 to 420 ps (full scale 473 to 476 ps) · 6-bit binary code, 0 to 40 · 40 MS/s ·
1.08 to 1.32 V, -40 to 85 C · two-chain vernier of 40 current-starved stages, one regenerative arbiter
with a static keeper a stage · 4-bit coarse trim (start chain) and 4-bit fine trim (stop chain) from one
cascoded bias · bubble-correcting encoder with output register, asynchronous reset · 0.70 mW analog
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
code = round(T / LSB) clipped to 0..40; T <= 0 gives 0. The arbiter is a 22-device latching mutex with a
restoring cross-coupled PMOS pair (MX1/MX2, against a dead state that held q at mid-rail: docs/failures.md
F27), not the TSPC flip-flop that the specification names (signoff/pending, arbiter_tspc; docs/failures.md
F18, F19).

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
run E, tt); iref headroom 0.734 V least (ss_cold), from bias_op (tdc_bias schematic, run E, every corner).
The input capacitance of start, stop, clk and rst_n and the code outputs' drive are not characterised: in
every bench clk and rst_n enter the encoder's RTL through ideal bridges, and the code is read through them.

## Supplies and operating range

| quantity | range | note |
|---|---|---|
| vdda, vddd | 1.08 to 1.32 V | equal in every bench; the power row reads vdda alone |
| temperature | -40 to 85 C | |
| iref | 10 uA, sunk | from outside the IP; its power (vdda x iref) counts in the macro's |
| conversion rate | 40 MS/s | one conversion a 25 ns period |
| input interval T | 0 to 420 ps in the specification; the code reaches 40 at the full scale, 473 to 476 ps (extracted stage, run E, lsb) | T < 0 gives 0 |

Corners simulated: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff,
1.32 V, -40 C), ff_hot (ff, 1.32 V, 85 C); slow corners with the kit's worst-case-speed passives, fast
ones with best-case. The crossings outside CI (slow and cold at 1.32 V, fast and hot at 1.08 V, sf, fs,
passives against transistors) are in docs/crossings.md, on the schematic, from a design run outside run E.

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
| stop edge (50%) to the last q within 10% of a rail ("valid") | at most 6 ns (row valid_time); 4.42 ns worst (ss_cold), 1.97 to 3.84 ns elsewhere | extracted stage, run E, conv at every corner |
| start and stop high | 12.5 ns; both chains return low within the low half; q holds | bench stimulus |
| clk rising to code read by the bench | 0.25 ns | bench stimulus; the encoder is its RTL here, so the routed encoder's clock-to-output delay is not in it |
| encoder setup and hold slack at 25 ns, 5% derate | setup 1.504 ns (slow Liberty), hold 0.107 ns (fast Liberty) | routed encoder, run E, flow |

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
   candidate's thresholds predicted as T_k + k * (LSB(candidate) - LSB(measured))) and measured, until the
   array's LSB lies within 0.1 ps of 12 ps at tt (0.3 ps elsewhere) or the choice repeats, at most three
   array runs; the pair kept is the measured one that scores best on its own thresholds. In run E this took
   two array runs at tt, ss_cold, ss_hot and ff_cold, and one at ff_hot.

An on-chip calibration is not part of this IP: the trim bits are pins.

| corner | pair (trim_s, trim_p) | LSB of the array at the pair | coarse step (least to most) | fine step (least to most) | fine span |
|---|---|---|---|---|---|
| tt | (10, 13) | 11.977 ps | 0.744 to 1.965 ps | -0.022 to 0.220 ps | 1.785 ps |
| ss_cold | (9, 2) | 12.067 ps | 0.905 to 3.485 ps | 0.176 to 0.558 ps | 5.403 ps |
| ss_hot | (9, 11) | 12.037 ps | 0.614 to 1.989 ps | -0.077 to 0.240 ps | 1.246 ps |
| ff_cold | (10, 6) | 11.994 ps | 0.739 to 1.648 ps | 0.179 to 0.363 ps | 3.699 ps |
| ff_hot | (8, 7) | 11.964 ps | 0.464 to 1.331 ps | -0.026 to 0.216 ps | 1.086 ps |

Source: extracted stage, run E, lsb at each corner (the step and span columns are differences of the
slice delays that it printed; the conv bench chose the same pairs). The fine steps below zero (tt, code 5
to 6: -0.022 ps; ss_hot, 1 to 2: -0.027 ps and 14 to 15: -0.077 ps; ff_hot, 1 to 2: -0.015 ps and 3 to 4:
-0.026 ps; t2 longer at the next code) are delay differences of the slice, of the size of the simulator's
settings' effect on edge times (tap times agree within 0.03 ps between step limits, and reltol 1e-3 moves
the LSB by 0.1 ps: signoff/clivern.toml, [spice]); the DAC's current rises at every step (row
trim_monotonic, 1.358 % least, tdc_bias schematic). The pair grid within 1 ps of 12 ps, which the lsb bench
prints at every corner, is 0.172 ps at tt (the row trim_grid is judged at tt alone), 0.190 ps at ss_cold,
0.149 ps at ss_hot, 0.174 ps at ff_cold and 0.127 ps at ff_hot.

## Electrical characteristics

The specification's rows, locked in signoff/clivern.limits.toml. Source: **X** the whole circuit or a
slice of it with the drawn stage's extraction (vdl_stage, capacitance only) in every stage, tdc_inbuf and
tdc_bias as schematics, sg13g2_buf_1 the kit's transistor netlist (a schematic); **S** schematic; **M**
model (its block benches simulate the same netlists as X); **L** logic (RTL in Icarus, or the routed
encoder). Run E is the clean-clone sign-off run (Sources and runs).

| row | limit | figure (worst, where) | other corners | source | run | state |
|---|---|---|---|---|---|---|
| conversion_tt: 25 intervals 0 to 420 ps, worst \|code - T/12 ps\| | <= 1 LSB | 0.500 LSB (tt): 18 for 17.5 at 210 ps | | X | E, conv, tt | met |
| conversion_corners: the same against the corner's own end-point line | <= 1 LSB | 0.600 LSB (ss_cold) | 0.575 ss_hot, 0.494 tt, 0.474 ff_cold, 0.471 ff_hot | X | E, conv, every corner | met |
| lsb: mean LSB at the best trim | 10.5 to 13.5 ps | 12.067 ps (ss_cold) | 12.037 ss_hot, 11.994 ff_cold, 11.977 tt, 11.964 ff_hot | X | E, lsb, every corner | met |
| full_scale: interval at which the code reaches its top | >= 420 ps | 473.06 ps (ss_hot) | 473.77 ff_hot, 474.02 tt, 475.40 ss_cold, 476.26 ff_cold | X | E, lsb, every corner | met |
| dnl_yield: instances with every \|DNL\| < 1 LSB, 1000 after trim | >= 99 % | 99.0 % (ss_hot sample 2) | 99.2 ss_cold sample 2; 100 in the other eight samples (two at each of five corners) | M | E, model | met, at the limit |
| inl_yield: \|INL\| <= 2 LSB, end-point line | >= 99 % | 100 % in every sample | two samples at each of five corners | M | E, model | met |
| model_agreement: model mean LSB against the array's | <= 3 % | 0.645 % (ff_cold) | 0.367 tt, 0.097 ff_hot, 0.015 ss_hot, 0.003 ss_cold | M and X | E, model (nominal run at each corner) | met |
| arbiter_offset: sigma of one arbiter's threshold, 30 fixed-seed samples | <= 2 ps | 1.019 ps (tt, 30 samples) | | X | E, arb, tt | met |
| valid_time: stop edge to the last q settled | <= 6 ns | 4.416 ns (ss_cold) | 3.838 ss_hot, 2.611 tt, 2.104 ff_cold, 1.975 ff_hot | X | E, conv, every corner | met |
| power: analog macro at 40 MS/s, 1.2 V, 27 C | <= 1.0 mW | 0.702 mW (tt) | | X | E, conv (power deck), tt | met |
| time_noise (stretch): single-shot noise, an estimate from .noise (noise-charge method) | <= 0.3 LSB rms | 0.143 LSB (1.71 ps, tt), an estimate | | X (.noise at points held along the slice's transitions; see Noise) | E, noise, tt | met (stretch) |
| inl1_yield (stretch): \|INL\| <= 1 LSB | >= 99 % | 89.4 % (ss_hot sample 2) | 91.3 ss_cold sample 2, 98.1 ss_hot sample 1, 99.0 ss_cold sample 1; 99.2 to 100 at tt and the fast corners | M | E, model | missed (stretch) |
| encoder_bench: failed checks against the reference model | 0 | 0 | | L (RTL) | E, enc | met |
| encoder_reset: unknown output bits after reset | 0 | 0 | | L (RTL) | E, enc | met |
| encoder_setup: worst setup slack, slow and fast Liberty, 5% derate | >= 0 ns | 1.504 ns (slow) | 4.226 fast | L (routed) | E, flow | met |
| encoder_hold: worst hold slack, the same | >= 0 ns | 0.107 ns (fast) | 0.439 slow | L (routed) | E, flow | met |
| encoder_routed: routing, DRC and antenna violations | 0 | 0 | | L (routed) | E, flow | met |
| clivern_array lsb: the whole drawn array's extraction in tdc_core | 10.5 to 13.5 ps | 12.492 ps (ss_cold) | 12.087 tt, 12.015 ff_cold, 12.008 ss_hot, 11.989 ff_hot | vdl_array's own extraction; tdc_inbuf, tdc_bias schematics | E, array, every corner | not met after extraction (below): pending |

The sign-off's own table of run E (spec/table.md) prints the X and M rows as "on the schematic"; the
netlist it gave the benches for vdl_stage is the project's extraction (its first line: "vdl_stage,
extracted by the project"), and the conv, lsb, arb, lead, kick, noise and model benches instantiate
vdl_stage. The whole drawn array's own extraction (wires between stages included; 5643 fF of wire,
capacitance only) is simulated only in clivern_array's row. There the array bench ran vdl_array's
extraction with tdc_inbuf and tdc_bias as schematics, and vdl_stage's own extraction (134.5 fF of wire)
for the rest state's one-stage operating point; the sign-off judged the row "tdc_inbuf, tdc_bias has no
layout yet; met on the schematic", which signoff/pending holds open. (In the run before, at 4f474ff, the
configuration gave vdl_stage no layout and the bench listed vdl_cell and vdl_arb as well: the same row
failed, and clivern_array ended SIGNOFF FAIL.) tdc_inbuf and tdc_bias are not drawn. The array bench chooses its pair on the array itself (runs at codes 0, 8 and
15, a parabola through them, the pair whose predicted LSB lies nearest 12 ps, then one run there): (10, 14)
at tt, (12, 15) at ss_cold, (8, 0) at ss_hot, (12, 15) at ff_cold, (8, 7) at ff_hot; at ss_cold its pair
was predicted at 12.085 ps and measured at 12.492 ps.

### The project's own rows (the architecture's budgets)

| row | limit | figure (worst, where) | other corners | source | run | state |
|---|---|---|---|---|---|---|
| arbiter_hysteresis: threshold after a 1 less after a 0 | <= 1 ps | 0.311 ps (ss_cold) | 0.140 tt, 0.064 ss_hot, 0.048 ff_cold, 0.009 ff_hot | X | E, lsb | met |
| arbiter_hysteresis_mismatch: the same in each sample, tt and ss_cold | <= 1 ps | 0.433 ps (ss_cold sample 14) | at most 0.212 ps at tt (sample 12); 60 samples | X | E, arb | met |
| arbiter_offset_budget: offset sigma at tt | <= 1.3 ps | 1.019 ps (tt, 30 samples) | | X | E, arb, tt | met |
| arbiter_offset_slow: offset sigma at ss_cold | <= 1.6 ps | 1.739 ps (ss_cold, 30 samples) | | X | E, arb, ss_cold | missed: pending |
| arbiter_resolution: settle at threshold +-0.012 ps | <= 0.5 ns | 0.514 ns (ss_hot) | 0.413 ss_cold, 0.311 tt, 0.225 ff_hot, 0.216 ff_cold | X | E, lsb | missed: pending |
| near_case_skew: near cases' distance from their threshold | <= 0.1 ps | 0.329 ps (ss_cold) | 0.209 ss_hot, 0.184 ff_hot, 0.087 tt, 0.075 ff_cold | X | E, conv | missed: pending |
| cell_lead_shift: a cell's delay change with the other edge 0 to 200 ps behind | <= 0.5 ps | 0.380 ps (ss_hot) | 0.325 ss_cold, 0.248 tt, 0.183 ff_hot, 0.175 ff_cold | X | E, lead | met |
| trim_reach_high: LSB at trim (0, 15) | >= 16.8 ps | 20.42 ps (ff_hot) | 25.04 to 39.09 | X | E, lsb | met |
| trim_reach_low: LSB at trim (15, 0) | <= 7.2 ps | 6.35 ps (ff_hot) | 3.64 to 6.12 | X | E, lsb | met |
| trim_grid: largest gap between pair LSBs within 1 ps of 12 ps | <= 0.2 ps | 0.172 ps (tt) | | X | E, lsb, tt | met |
| trim_monotonic: least step of a chain's current | >= 0 % | 1.358 % (ss_hot) | to 1.598 | S (tdc_bias) | E, trim_dac | met |
| bias_ratio_sigma: LSB error from the bias's mismatch, before trim | <= 0.4 ps | 1.262 ps (tt, 30 samples) | | S (tdc_bias) | E, bias_mismatch, tt | missed: pending |
| bias_headroom: least Vds - Vdsat of the mirrors | >= 0.05 V | 0.056 V (ff_hot) | 0.060 ss_hot to 0.132 tt | S (tdc_bias) | E, bias_op | met |
| iref_headroom: vdda less the iref pin | >= 0.25 V | 0.734 V (ss_cold) | 0.773 to 1.069 | S (tdc_bias) | E, bias_op | met |
| bias_kick: a bias line's disturbance as an edge passes | <= 0.4 mV | 0.300 mV (tt) | | X (42 stages) | E, kick, tt | met |

## Mismatch error budget

Per code, DNL's sigma splits between the stage it adds and the two arbiters that bound it:

    sigma_DNL^2 = sigma_stage^2 + 2 sigma_arb^2        sigma_stage = sigma(t1_k - t2_k), sigma_arb = sigma(o_k)

End-point INL grows as a pinned random walk of sigma_stage, plus sigma_arb. The bias moves a whole chain,
so its mismatch is a gain error that the trim removes; what remains is the trim's resolution and, for an
instance beyond the trim's reach, a clipped code. Noise blurs a transition but does not move it: DNL and
INL come from mean thresholds, and noise is its own figure (time_noise).

| contributor | what it moves | budget, tt / slowest corner (architecture) | measured sigma (run E) | share of sigma_DNL^2 (M, run E) |
|---|---|---|---|---|
| delay cells (sigma_stage) | each code's width | 1.0 ps / 1.4 ps | M (the 40 extracted stages of one array transient in each sample's draw): 0.91 and 1.01 ps at tt, 1.12 and 1.21 ps at ss_cold, 1.17 and 1.26 ps at ss_hot, 0.77 to 0.92 ps at the fast corners | 44.6 and 23.0 % at tt; 14.5 to 38.6 % at the slow corners; 28.1 to 49.5 % at the fast corners |
| arbiters (sigma_arb) | each threshold | 1.3 ps / 1.6 ps | X (arb, 30 samples a corner): 1.019 ps at tt, 1.739 ps at ss_cold; M (12 slices a sample, after a 0): 0.73 and 1.36 ps at tt, 0.94 and 2.02 ps at ss_cold, 1.06 and 2.08 ps at ss_hot, 0.56 to 0.97 ps at the fast corners | 55.4 and 77.0 % at tt; 61.4 to 85.5 % at the slow corners; 50.5 to 71.9 % at the fast corners |
| bias (chain ratio) | the LSB before trim (gain) | ratio 0.5 %, about 0.4 ps of LSB | 1.262 ps of LSB (S, tdc_bias, bias_mismatch, 30 samples at tt); M: sigma of the two chains' relative gain difference 1.19 and 1.45 % at tt, 0.85 to 1.95 % over the ten samples | 0 % in every sample (a gain error, which the end-point line removes); the share of instances that the trim cannot reach: run E gives no figure |
| trim resolution | the LSB after trim | pair grid 0.2 ps at tt | 0.172 ps grid at tt (X, lsb); 0.127 to 0.190 ps at the other corners | not among the model's shares (cells, arbiters, bias): run E gives no figure |
| total sigma_DNL | | <= 2.6 ps (0.22 LSB) at the slowest corner | M: 0.112 and 0.174 LSB at tt, 0.149 and 0.262 LSB at ss_cold, 0.160 and 0.268 LSB at ss_hot, 0.093 to 0.139 LSB at the fast corners | 100 % |

The model's figures are from its two fixed-seed mismatch samples at each corner (`python3 -m model` in
run E; model/__main__.py). In those sample runs the array of 40 extracted stages, simulated at the
model's pair in the sample's draw, differs from the model's LSB by 2.5 to 20.2 % (array 9.995 to
13.081 ps); model_agreement is judged on the nominal runs alone (0.003 to 0.645 %).

## Noise (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the time noise is an
estimate by the noise-charge method (benches/noise.py; its method in docs/noise.md): .noise at points held
along each switching node's transition in a transient of the slice, the arbiter as a linear time-varying
circuit, the bias lines' .noise weighted by each line's delay per volt. Run E, noise bench at tt, mid trim
code: cells 0.420 ps (80 cells), bias lines 1.658 ps from 1 kHz (1.216 ps from 10 kHz, 0.578 ps from
100 kHz), arbiter 0.093 ps (input-referred), input buffer 0.054 ps; 1.714 ps in all, 0.143 LSB rms. The
bench's own check: a 1 fC charge on the start cell's x moves its crossing by 0.864 times the predicted shift
and the cell's output by 0.801 times it. Source: X (the slice and the held points on the extracted
vdl_stage, tdc_inbuf's held points on its schematic, the bias lines from the tdc_bias schematic loaded by
42 extracted stages; iref the bench's noiseless 10 uA).

## Layout

| block | size | source |
|---|---|---|
| vdl_stage (start cell, stop cell, arbiter) | 16.8 x 51.0 um (857 um2) | drawn layout (`make layout`, layout/vdl_array.tcl, with MX1/MX2): the flattened GDS of run E's extraction of vdl_stage, bounding box read with KLayout |
| vdl_array (40 stages, an end dummy at each end, bias decoupling cmim at both ends) | 729.2 x 51.0 um (0.0372 mm2; budget 0.04 mm2): 42 stages of 16.8 um abutted, 11.8 um of decoupling at each end | the GDS that run E's clivern_array checked, the same way; the sign-off's own figure vdl_array.area_um2 = 37189 |
| tdc_inbuf, tdc_bias, encoder | not drawn: the macro's area (budget 0.08 mm2) is not known | |

![the drawn stage array](layout_array.png)

docs/layout_array.png: the drawn array whole (top) and its head end magnified (bottom), drawn by
layout/pictures.py (`make pictures`) from the layout of run E (with MX1/MX2, F27). In run E
`signoff run signoff/clivern_array.toml` checked the drawn array and the drawn stage: DRC no violation
(antenna rules not run), LVS 1774 devices and 48 ports matched for the array and 42 devices and 11 ports
for the stage, the extraction 5643 fF of wire (no wire resistance), and the planted
layout fault head_dummy_bridged caught by LVS. The interleaving of the two chains' starving devices and
cmim that the architecture plans is not drawn (signoff/pending, layout_interleave).

## Figures

Drawn by `python3 docs/plots.py RUNFOLDER --run TEXT` from a sign-off run folder; the PNGs are generated
(their metadata says so and names the run), and are redrawn, never edited.

![transfer at tt](transfer_tt.png)

docs/transfer_tt.png (generated by docs/plots.py from run E): code against interval at tt, the 25
intervals and the three near cases (stages 6, 18 and 33), with the ideal code round(T/12 ps) and the
converter's own end-point line (T_1 6.81 ps, T_40 472.80 ps, 11.949 ps a code); below, the error against
each. Source X, run E, conv at tt.

![LSB against trim code](lsb_trim.png)

docs/lsb_trim.png (generated by docs/plots.py from run E): the slice's LSB against each chain's trim code,
the other chain at the chosen code, at every corner, and the whole array's LSB at the chosen pair.
Source X, run E, lsb at each corner.

![DNL and INL of the model's instances](model_linearity.png)

docs/model_linearity.png (generated by docs/plots.py from run E): DNL and INL of the model's 2000
instances at each corner (two mismatch samples of 1000, pooled): median, 0.5 to 99.5 percentiles and
extremes, after a 0 and descending, with the limits (DNL 1 LSB, INL 2 LSB, the stretch INL 1 LSB).
Source M, run E, model.

## Open rows

In run E (signoff/pending holds each pending row's reason):
- missed, pending (these leave clivern SIGNOFF OPEN): arbiter_offset_slow (1.739 ps at ss_cold, 30
  samples), arbiter_resolution (0.514 ns at ss_hot), near_case_skew (0.329 ps at ss_cold),
  bias_ratio_sigma (1.262 ps at tt).
- missed, stretch: inl1_yield (89.4 % at ss_hot sample 2; three of ten samples below 99 %).
- met at its limit: dnl_yield (99.0 % at ss_hot sample 2).
- not met after extraction, pending: clivern_array's lsb (11.989 to 12.492 ps; tdc_inbuf and tdc_bias,
  which its bench simulates as schematics, are not drawn); it leaves clivern_array SIGNOFF OPEN.
- parts of the specification not met: the arbiter is not a TSPC flip-flop (arbiter_tspc); the stage's
  interleaving (layout_interleave); CI's core-minutes (ci_core_minutes); the trim reach and the kick at
  the crossings (crossing_trim_reach, crossing_bias_kick).

## Sources and runs

- **Run E**: `CI=true bash .ci/run` on a clean clone at commit da31ae1: the netlists, the encoder's RTL,
  `make layout` and the extraction of vdl_stage and vdl_array, pytest (66 passed), then `signoff run
  signoff/clivern.toml` and `signoff run signoff/clivern_array.toml`, both ending SIGNOFF OPEN (the run
  exits 0): 49.6 minutes of wall time and 351 minutes of user time on 8 cores (bash's time). The sign-off's
  reports give 2475.1 s for clivern's spec check and 233.4 s for its faults, and 299.8 s for clivern_array's
  checks in all. The run before it, at 4f474ff, gave the same clivern figures line for line (spec/values.csv
  compared) and ended clivern_array SIGNOFF FAIL on the row above. Its figures are
  in build/signoff/clivern/ and build/signoff/clivern_array/ of that clone: report.json, spec/table.md,
  spec/values.csv, and each bench's printed figures in spec/BENCH/CORNER[_sample_N]/command.log.
  Netlists: vdl_stage from its layout's extraction (`make layout pex`, capacitance only, fingers joined by
  clivern/pex.py), in both configurations; vdl_array from its own extraction the same way (clivern_array only); tdc_inbuf,
  tdc_bias, vdl_cell and vdl_arb from their xschem schematics; sg13g2_buf_1 the kit's netlist; the encoder
  its RTL (rtl/tdc_enc.sv) in Icarus and, for slack, the routed netlist of flow/flow.sh. The model (M) is
  the model bench in the same run: a nominal run at each of the five corners and two fixed-seed mismatch
  samples at each.
- **Crossings**: docs/crossings.md, a design run on the schematic outside CI (not rerun in run E).
