# clivern: vernier time-to-digital converter, 12 ps LSB, 6-bit, 40 MS/s, IHP SG13G2

Datasheet, first cut. Every figure is from run F, the clean-clone run at 56c5f14 (Sources and runs at the
end), unless it names another source; each figure names its source (model, schematic or extracted layout)
and the bench that made it. In run F clivern ended **SIGNOFF OPEN**: every locked row of the specification
was met, its stretch row inl1_yield was missed, and three of the project's own rows were missed and are on
signoff/pending (arbiter_resolution, near_case_skew, bias_ratio_sigma); arbiter_offset_slow was met
(1.156 ps at ss_cold, with the arbiter's tails at 5.25 um: docs/failures.md F29). clivern_array ended
**SIGNOFF OPEN**: its DRC, LVS, extraction and planted fault passed, and its one row, lsb, is within its
limit in figure but is not met after extraction, since tdc_inbuf and tdc_bias, which its bench simulates
around the drawn array, are not drawn (signoff/pending). Open rows lists them all. Since run F the whole core
has been drawn and the array's rails are counted (review W1: the README's Results give the run that
followed); this datasheet's figures are still run F's, and its retyping is open.

## Features

12 ps LSB over 0 to 420 ps (full scale 471.5 to 475.9 ps) · 6-bit binary code, 0 to 40 · 40 MS/s ·
1.08 to 1.32 V, -40 to 85 C · two-chain vernier of 40 current-starved stages, one regenerative arbiter
with a static keeper a stage · 4-bit coarse trim (start chain) and 4-bit fine trim (stop chain) from one
cascoded bias · bubble-correcting encoder with output register, asynchronous reset · 0.72 mW analog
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
F18, F19). Its inputs are the tails MT1 (d, the start tap) and MT2 (clk, the stop tap), 5.25 um by 0.13 um
in two fingers each (xschem/vdl_arb.sch; docs/failures.md F29; the drawn stage's extraction in run F reads
each finger as 2.63 um, 5.26 um a tail). Each chain's tap so carries one tail gate and two precharge
gates of its arbiter, 0.72 um2 of gate, the same devices on both pins. The delay that this load adds still
depends on which edge arrives first: 0.78 ps (clk) and 0.98 ps (d) of spread at ss_hot, on the schematic
with the drawn stage's wire (`python3 benches/arb_dev.py --pinload`, a design run outside run F:
docs/failures.md F29); the row cell_lead_shift measures what it does to a cell's delay (0.375 ps worst in
run F, below).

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
run F, tt); iref headroom 0.734 V least (ss_cold), from bias_op (tdc_bias schematic, run F, every corner).
The input capacitance of start, stop, clk and rst_n and the code outputs' drive are not characterised: in
every bench clk and rst_n enter the encoder's RTL through ideal bridges, and the code is read through them.

## Supplies and operating range

| quantity | range | note |
|---|---|---|
| vdda, vddd | 1.08 to 1.32 V | equal in every bench; the power row reads vdda alone |
| temperature | -40 to 85 C | |
| iref | 10 uA, sunk | from outside the IP; its power (vdda x iref) counts in the macro's |
| conversion rate | 40 MS/s | one conversion a 25 ns period |
| input interval T | 0 to 420 ps in the specification; the code reaches 40 at the full scale, 471.5 to 475.9 ps (extracted stage, run F, lsb) | T < 0 gives 0 |

Corners simulated: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff,
1.32 V, -40 C), ff_hot (ff, 1.32 V, 85 C); slow corners with the kit's worst-case-speed passives, fast
ones with best-case. The crossings outside CI (slow and cold at 1.32 V, fast and hot at 1.08 V, sf, fs,
passives against transistors) are in docs/crossings.md, from `make crossings` at 56c5f14 (outside CI; the kick bench on
the drawn stage's extraction, the other blocks' benches on schematics): the kick misses 0.4 mV at ss 1.32 V
-40 C (0.424 mV) and at CI's ff_hot (0.479 mV), and the trim's reach loses its 3 sigma margin where passives
cross the transistors (8.49 ps against 7.2 ps, 15.12 ps against 16.8 ps); both listed in signoff/pending.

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
| stop edge (50%) to the last q within 10% of a rail ("valid") | at most 6 ns (row valid_time); 4.29 ns worst (ss_cold), 1.92 to 3.90 ns elsewhere | extracted stage, run F, conv at every corner |
| start and stop high | 12.5 ns; both chains return low within the low half; q holds | bench stimulus |
| clk rising to code read by the bench | 0.25 ns | bench stimulus; the encoder is its RTL here, so the routed encoder's clock-to-output delay is not in it |
| encoder setup and hold slack at 25 ns, 5% derate | setup 1.504 ns (slow Liberty), hold 0.107 ns (fast Liberty) | routed encoder, run F, flow |

## Trim

Each chain's starving current is I_base + code * I_step from the one reference: trim_s (coarse) steers a
shift current that sets the start chain's vbp_s apart from the shared vbp diode, trim_p (fine) is a
cascoded NMOS DAC of unit instances into the stop chain's vbn. The trim acts on the chains only, never on
the arbiters. The procedure, as the benches run it (clivern/trim.py, architecture: Trim):

1. On a three-stage slice (driver, stage under test, load; stop launched 1000 ps after start so every
   arbiter sees D first), one short transient per code gives t1(code) and t2(code), 16 codes a chain;
   these decks run at chgtol 1e-16 C (clivern/trim.py, CURVES; docs/failures.md F30), the rest of the
   search at the project's options.
2. The pair: at tt the one whose predicted worst |code - T/12 ps| over a dense sweep of 0 to 420 ps
   (0.25 ps steps, never the test's 25 intervals) is least, then the LSB nearest 12 ps; at every other
   corner the LSB nearest 12 ps.
3. The whole array at that pair gives its thresholds T_k; the pair is chosen again from them (each
   candidate's thresholds predicted as T_k + k * (LSB(candidate) - LSB(measured))) and measured, until the
   array's LSB lies within 0.1 ps of 12 ps at tt (0.3 ps elsewhere) or the choice repeats, at most three
   array runs; the pair kept is the measured one that scores best on its own thresholds. In run F this took
   two array runs at tt, ff_cold and ff_hot, and one at ss_cold and ss_hot (the second choice was the
   first pair again).

An on-chip calibration is not part of this IP: the trim bits are pins.

| corner | pair (trim_s, trim_p) | LSB of the array at the pair | coarse step (least to most) | fine step (least to most) | fine span |
|---|---|---|---|---|---|
| tt | (10, 9) | 11.943 ps | 0.751 to 1.936 ps | 0.094 to 0.165 ps | 1.870 ps |
| ss_cold | (12, 12) | 12.015 ps | 0.987 to 3.808 ps | 0.274 to 0.470 ps | 5.349 ps |
| ss_hot | (9, 7) | 12.015 ps | 0.684 to 2.078 ps | 0.065 to 0.145 ps | 1.420 ps |
| ff_cold | (11, 8) | 12.006 ps | 0.845 to 1.818 ps | 0.177 to 0.329 ps | 3.741 ps |
| ff_hot | (9, 13) | 12.003 ps | 0.653 to 1.182 ps | 0.046 to 0.089 ps | 1.013 ps |

Source: extracted stage, run F, lsb at each corner (the step and span columns are differences of the
slice delays that it printed, from the decks at chgtol 1e-16 C; the conv bench chose the same pairs).
Every step of both chains is a delay decrease at every corner (t1 and t2 shorter at each higher code),
and the DAC's current rises at every step (row trim_monotonic, 1.358 % least, tdc_bias schematic). At
ff_cold and ff_hot the pair kept is the second array run's, chosen from the first run's thresholds: the
slice's delays give 11.941 and 11.894 ps there, the array 12.006 and 12.003 ps. The pair grid within 1 ps
of 12 ps, which the lsb bench prints at every corner, is 0.1251 ps at tt (the row trim_grid is judged at
tt alone), 0.2196 ps at ss_cold, 0.1100 ps at ss_hot, 0.1738 ps at ff_cold and 0.0805 ps at ff_hot.

## Electrical characteristics

The specification's rows, locked in signoff/clivern.limits.toml. Source: **X** the whole circuit or a
slice of it with the drawn stage's extraction (vdl_stage, capacitance only) in every stage, tdc_inbuf and
tdc_bias as schematics, sg13g2_buf_1 the kit's transistor netlist (a schematic); **S** schematic; **M**
model (its block benches simulate the same netlists as X); **L** logic (RTL in Icarus, or the routed
encoder). Run F is the clean-clone sign-off run (Sources and runs).

| row | limit | figure (worst, where) | other corners | source | run | state |
|---|---|---|---|---|---|---|
| conversion_tt: 25 intervals 0 to 420 ps, worst \|code - T/12 ps\| | <= 1 LSB | 0.583 LSB (tt): 21 for 20.42 at 245 ps | | X | F, conv, tt | met |
| conversion_corners: the same against the corner's own end-point line | <= 1 LSB | 0.665 LSB (ss_cold) | 0.632 ss_hot, 0.526 tt, 0.496 ff_hot, 0.477 ff_cold | X | F, conv, every corner | met |
| lsb: mean LSB at the best trim | 10.5 to 13.5 ps | 11.943 ps (tt) | 12.015 ss_cold, 12.015 ss_hot, 12.006 ff_cold, 12.003 ff_hot | X | F, lsb, every corner | met |
| full_scale: interval at which the code reaches its top | >= 420 ps | 471.54 ps (ss_hot) | 471.73 tt, 473.91 ss_cold, 474.54 ff_hot, 475.87 ff_cold | X | F, lsb, every corner | met |
| dnl_yield: instances with every \|DNL\| < 1 LSB, 1000 after trim | >= 99 % | 100 % in every sample | two samples at each of five corners | M | F, model | met |
| inl_yield: \|INL\| <= 2 LSB, end-point line | >= 99 % | 100 % in every sample | two samples at each of five corners | M | F, model | met |
| model_agreement: model mean LSB against the array's | <= 3 % | 0.943 % (ff_hot) | 0.705 ff_cold, 0.598 tt, 0.217 ss_hot, 0.007 ss_cold | M and X | F, model (nominal run at each corner) | met |
| arbiter_offset: sigma of one arbiter's threshold, 30 fixed-seed samples | <= 2 ps | 0.684 ps (tt, 30 samples) | | X | F, arb, tt | met |
| valid_time: stop edge to the last q settled | <= 6 ns | 4.286 ns (ss_cold) | 3.905 ss_hot, 2.660 tt, 2.125 ff_cold, 1.916 ff_hot | X | F, conv, every corner | met |
| power: analog macro at 40 MS/s, 1.2 V, 27 C | <= 1.0 mW | 0.718 mW (tt) | | X | F, conv (power deck), tt | met |
| time_noise (stretch): single-shot noise, an estimate from .noise (noise-charge method) | <= 0.3 LSB rms | 0.147 LSB (1.765 ps, tt), an estimate | | X (.noise at points held along the slice's transitions; see Noise) | F, noise, tt | met (stretch) |
| inl1_yield (stretch): \|INL\| <= 1 LSB | >= 99 % | 96.7 % (ss_hot sample 1) | 98.6 ss_cold sample 1; 99.9 tt sample 1 and ss_hot sample 2; 100 in the other six samples | M | F, model | missed (stretch) |
| encoder_bench: failed checks against the reference model | 0 | 0 | | L (RTL) | F, enc | met |
| encoder_reset: unknown output bits after reset | 0 | 0 | | L (RTL) | F, enc | met |
| encoder_setup: worst setup slack, slow and fast Liberty, 5% derate | >= 0 ns | 1.504 ns (slow) | 4.226 fast | L (routed) | F, flow | met |
| encoder_hold: worst hold slack, the same | >= 0 ns | 0.107 ns (fast) | 0.439 slow | L (routed) | F, flow | met |
| encoder_routed: routing, DRC and antenna violations | 0 | 0 | | L (routed) | F, flow | met |
| clivern_array lsb: the whole drawn array's extraction in tdc_core | 10.5 to 13.5 ps | 12.384 ps (ss_cold) | 12.123 ss_hot, 12.068 tt, 12.040 ff_cold, 12.021 ff_hot | vdl_array's own extraction; sg13g2_buf_1 extracted by Magic; tdc_inbuf, tdc_bias schematics | F, array, every corner | not met after extraction (below): pending |

The sign-off's own table of run F (spec/table.md) prints the X and M rows as "on the schematic"; the
netlist it gave the benches for vdl_stage is the project's extraction (its first line: "vdl_stage,
extracted by the project"), and the conv, lsb, arb, lead, kick, noise and model benches instantiate
vdl_stage (each bench's cells.spice heads it "vdl_stage, extracted by the project"). The whole drawn
array's own extraction (wires between stages included; 5694 fF of wire, capacitance only) is simulated
only in clivern_array's row. There the array bench ran vdl_array's extraction with tdc_inbuf and
tdc_bias as schematics, the 40 sg13g2_buf_1 loads on q1 to q40 from Magic's extraction of the kit's cell
(not the kit's transistor netlist that clivern's benches use), and vdl_stage's own extraction (135.7 fF of
wire) for the rest state's one-stage operating point; the sign-off judged the row "tdc_inbuf, tdc_bias
has no layout yet; met on the schematic", which signoff/pending holds open. tdc_inbuf and tdc_bias are
not drawn. The array bench chooses its pair on the array itself (runs at codes 0, 8 and 15, a parabola
through them, the pair whose predicted LSB lies nearest 12 ps, then one run there): (10, 10) at tt,
(11, 9) at ss_cold, (9, 8) at ss_hot, (10, 4) at ff_cold, (9, 13) at ff_hot; at ss_cold its pair was
predicted at 11.996 ps and measured at 12.384 ps.

### The project's own rows (the architecture's budgets)

| row | limit | figure (worst, where) | other corners | source | run | state |
|---|---|---|---|---|---|---|
| arbiter_hysteresis: threshold after a 1 less after a 0 | <= 1 ps | 0.358 ps (ss_cold) | 0.227 ss_hot, 0.086 ff_cold, 0.0755 tt, 0.0035 ff_hot | X | F, lsb | met |
| arbiter_hysteresis_mismatch: the same in each sample, tt and ss_cold | <= 1 ps | 0.375 ps (ss_cold sample 28) | at most 0.176 ps at tt (sample 17); 60 samples | X | F, arb | met |
| arbiter_offset_budget: offset sigma at tt | <= 1.3 ps | 0.684 ps (tt, 30 samples) | | X | F, arb, tt | met |
| arbiter_offset_slow: offset sigma at ss_cold | <= 1.6 ps | 1.156 ps (ss_cold, 30 samples) | | X | F, arb, ss_cold | met |
| arbiter_resolution: settle at threshold +-0.012 ps | <= 0.5 ns | 0.552 ns (ss_hot) | 0.480 ss_cold, 0.268 tt, 0.245 ff_cold, 0.210 ff_hot | X | F, lsb | missed: pending |
| near_case_skew: near cases' distance from their threshold | <= 0.1 ps | 0.396 ps (ss_cold) | 0.368 ss_hot, 0.295 ff_cold, 0.175 tt, 0.065 ff_hot | X | F, conv | missed: pending |
| cell_lead_shift: a cell's delay change with the other edge 0 to 200 ps behind | <= 0.5 ps | 0.375 ps (ss_cold) | 0.3545 ss_hot, 0.239 tt, 0.214 ff_hot, 0.180 ff_cold | X | F, lead | met |
| trim_reach_high: LSB at trim (0, 15) | >= 16.8 ps | 21.19 ps (ff_hot) | 26.49 to 40.87 | X | F, lsb | met |
| trim_reach_low: LSB at trim (15, 0) | <= 7.2 ps | 6.63 ps (ff_hot) | 4.29 to 6.36 | X | F, lsb | met |
| trim_grid: largest gap between pair LSBs within 1 ps of 12 ps | <= 0.2 ps | 0.125 ps (tt) | | X | F, lsb, tt | met |
| trim_monotonic: least step of a chain's current | >= 0 % | 1.358 % (ss_hot) | to 1.598 | S (tdc_bias) | F, trim_dac | met |
| bias_ratio_sigma: LSB error from the bias's mismatch, before trim | <= 0.4 ps | 1.262 ps (tt, 30 samples) | | S (tdc_bias) | F, bias_mismatch, tt | missed: pending |
| bias_headroom: least Vds - Vdsat of the mirrors | >= 0.05 V | 0.056 V (ff_hot) | 0.060 ss_hot to 0.132 tt | S (tdc_bias) | F, bias_op | met |
| iref_headroom: vdda less the iref pin | >= 0.25 V | 0.734 V (ss_cold) | 0.773 to 1.069 | S (tdc_bias) | F, bias_op | met |
| bias_kick: a bias line's disturbance as an edge passes | <= 0.4 mV | 0.297 mV (tt) | | X (42 stages) | F, kick, tt | met |

## Mismatch error budget

Per code, DNL's sigma splits between the stage it adds and the two arbiters that bound it:

    sigma_DNL^2 = sigma_stage^2 + 2 sigma_arb^2        sigma_stage = sigma(t1_k - t2_k), sigma_arb = sigma(o_k)

End-point INL grows as a pinned random walk of sigma_stage, plus sigma_arb. The bias moves a whole chain,
so its mismatch is a gain error that the trim removes; what remains is the trim's resolution and, for an
instance beyond the trim's reach, a clipped code. Noise blurs a transition but does not move it: DNL and
INL come from mean thresholds, and noise is its own figure (time_noise).

| contributor | what it moves | budget, tt / slowest corner (architecture) | measured sigma (run F) | share of sigma_DNL^2 (M, run F) |
|---|---|---|---|---|
| delay cells (sigma_stage) | each code's width | 1.0 ps / 1.4 ps | M (the 40 extracted stages of one array transient in each sample's draw): 1.06 and 0.71 ps at tt, 1.19 and 0.90 ps at ss_cold, 1.33 and 0.95 ps at ss_hot, 0.70 to 1.04 ps at the fast corners | 69.05 and 57.09 % at tt; 53.44 to 62.43 % at the slow corners; 58.51 to 67.70 % at the fast corners |
| arbiters (sigma_arb) | each threshold | 1.3 ps / 1.6 ps | X (arb, 30 samples a corner): 0.684 ps at tt, 1.156 ps at ss_cold; M (12 slices a sample, after a 0): 0.54 and 0.38 ps at tt, 0.73 and 0.55 ps at ss_cold, 0.72 and 0.54 ps at ss_hot, 0.38 to 0.52 ps at the fast corners | 30.95 and 42.91 % at tt; 37.57 to 46.56 % at the slow corners; 32.30 to 41.49 % at the fast corners |
| bias (chain ratio) | the LSB before trim (gain) | ratio 0.5 %, about 0.4 ps of LSB | 1.262 ps of LSB (S, tdc_bias, bias_mismatch, 30 samples at tt); M: sigma of the two chains' relative gain difference 1.19 and 1.41 % at tt, 0.84 to 1.90 % over the ten samples | 0 % in every sample (a gain error, which the end-point line removes); the share of instances that the trim cannot reach: run F gives no figure |
| trim resolution | the LSB after trim | pair grid 0.2 ps at tt | 0.1251 ps grid at tt (X, lsb); 0.0805 to 0.2196 ps at the other corners | not among the model's shares (cells, arbiters, bias): run F gives no figure |
| total sigma_DNL | | <= 2.6 ps (0.22 LSB) at the slowest corner | M: 0.1047 and 0.0775 LSB at tt, 0.1278 and 0.1004 LSB at ss_cold, 0.1399 and 0.1073 LSB at ss_hot, 0.0739 to 0.1047 LSB at the fast corners | 100 % |

The model's figures are from its two fixed-seed mismatch samples at each corner (`python3 -m model` in
run F; model/__main__.py), sample 1 first where two are named. In those sample runs the array of 40
extracted stages, simulated at the model's pair in the sample's draw, differs from the model's LSB by
0.67 to 10.37 % (array 12.043 to 13.386 ps); model_agreement is judged on the nominal runs alone (0.007
to 0.943 %).

The arbiter's offset comes from its sensing devices' own mismatch. On the schematic with the drawn wire at
ss_cold (a design run outside run F: `python3 benches/arb_dev.py`, 10 mV gate-offset runs, with the 3.5 um
tails; docs/failures.md F29, xschem/vdl_arb.sch) the threshold moved 0.14 ps per mV of a tail's (MT1, MT2)
gate offset, 0.11 ps per mV of a cross N's (MN1, MN2), 0.03 ps per mV of a pull-up's (MK1, MK2), and under
0.002 ps per mV of the inverters', the precharge devices' and the restoring P's. The sheet gives the tails
now 0.68 um2 of gate (5.25 by 0.13 um; sigma Vt 4.7 mV) and the cross N 0.34 um2 (2.6 by 0.13 um; 6.7 mV),
and estimates the sigma at ss_cold with the 5.25 um tails at about 1.45 ps, from that variant's own
sensitivities; run F's 30 fixed-seed samples gave 1.156 ps, and docs/failures.md F29 puts another set of
30 draws anywhere from about 1.2 to 1.7 ps (the row's limit 1.6 ps).

## Deviation from the specification: the arbiter

The specification names a TSPC flip-flop as each stage's arbiter; the converter carries a 22-device latching
mutex (xschem/vdl_arb.sch): two cross-coupled inverters whose pull-ups are gated by their own inputs, a
series precharge, and an output stage. A 22-device TSPC flip-flop was built to the same budgets and kept as a
rival sheet (xschem/rival/vdl_arb_tspc.sch, not netlisted). The design review accepted the mutex (review W6:
the specification's concern, matching, and every locked row are better served), so the deviation stands
here, and signoff/pending keeps arbiter_tspc as a waived item with that reason.

| figure | TSPC flip-flop (rival) | latching mutex (the converter's) |
|---|---|---|
| devices | 22 | 22 |
| offset sigma at tt | 1.95 ps (8 samples) | MUTEX_TT |
| offset sigma at ss_cold, the slowest corner | 2.88 ps (8 samples) | MUTEX_SSC |
| resolution at threshold, slowest corner | 1.42 ns at ss_cold (0.71 ns at tt) | MUTEX_RES |
| energy a conversion, near threshold | 103 fJ | 56.6 fJ far from the threshold (52.4 fJ before the output stage was widened) |
| hysteresis (threshold after a 1 less after a 0) | at most 0.69 ps | MUTEX_HYST |
| DNL yield by the plan's equation at ss_cold | 83.3 % | MUTEX_YIELD |
| DNL yield by the model bench | not run (the rival is not netlisted) | MODEL_YIELD |

Sources. TSPC: schematic with the drawn wire estimated, `signoff sim signoff/clivern.toml arb --samples 8`
at tt and ss_cold and `python3 -m benches.arb_dev` (docs/failures.md F19); its energy from arb_dev at tt.
Mutex: MUTEX_SOURCE; its energy from arb_dev at tt on the extracted arbiter (docs/failures.md F25).
The plan's equation (architecture, Model) takes each of the 39 codes as independent, sigma_DNL^2 =
sigma_stage^2 + 2 sigma_arb^2, with sigma_stage the model's 1.19 ps at ss_cold (run F, sample 1) and the
offset sigma above as sigma_arb, and gives the chance that all 39 codes hold |DNL| < 1 LSB: with 2.88 ps,
sigma_DNL is 0.354 LSB and the yield 83.3 %; MUTEX_EQ. These are estimates by the equation, not the model
bench's instances.

## Noise (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the time noise is an
estimate by the noise-charge method (benches/noise.py; its method in docs/noise.md): .noise at points held
along each switching node's transition in a transient of the slice, the arbiter as a linear time-varying
circuit, the bias lines' .noise weighted by each line's delay per volt. Run F, noise bench at tt, mid trim
code (8, 8): cells 0.428 ps (80 cells), bias lines 1.710 ps from 1 kHz (1.254 ps from 10 kHz, 0.594 ps from
100 kHz), arbiter 0.077 ps (input-referred), input buffer 0.054 ps; 1.765 ps in all, 0.147 LSB rms. The
bench's own check: a 1 fC charge on the start cell's x moves its crossing by 0.847 times the predicted shift
and the cell's output by 0.780 times it. Source: X (the slice and the held points on the extracted
vdl_stage, tdc_inbuf's held points on its schematic, the bias lines from the tdc_bias schematic loaded by
42 extracted stages; iref the bench's noiseless 10 uA).

## Layout

| block | size | source |
|---|---|---|
| vdl_stage (start cell, stop cell, arbiter) | 16.8 x 51.0 um (857 um2) | drawn layout (`make layout`, layout/vdl_array.tcl, with MX1/MX2 and the two-finger tails MT1/MT2): the flattened GDS of run F's extraction of vdl_stage, bounding box read with KLayout; the sign-off's own figure vdl_stage.area_um2 = 856.8 |
| vdl_array (40 stages, an end dummy at each end, bias decoupling cmim at both ends) | 729.2 x 51.0 um (0.0372 mm2; budget 0.04 mm2): 42 stages of 16.8 um abutted, 11.8 um of decoupling at each end | the GDS that run F's clivern_array checked, the same way; the sign-off's own figure vdl_array.area_um2 = 37189 |
| tdc_inbuf, tdc_bias, encoder | not drawn: the macro's area (budget 0.08 mm2) is not known | |

![the drawn stage array](layout_array.png)

docs/layout_array.png: the drawn array whole (top) and its head end magnified (bottom), drawn by
layout/pictures.py (`make pictures`) from the layout at 56c5f14, run F's commit (with MX1/MX2, F27, and the
two-finger tails, F29); it is not a file of run F. In run F `signoff run signoff/clivern_array.toml`
checked the drawn array and the drawn stage: DRC no violation (antenna rules not run), LVS 1774 devices
and 48 ports matched for the array and 42 devices and 11 ports for the stage, the extraction 5694 fF of
wire for the array and 135.7 fF for the stage (no wire resistance), and the planted layout fault
head_dummy_bridged caught by LVS. The interleaving of the two chains' starving devices and
cmim that the architecture plans is not drawn (signoff/pending, layout_interleave).

## Figures

Drawn by `python3 docs/plots.py RUNFOLDER --run TEXT` from a sign-off run folder; the PNGs are generated
(their metadata says so and names the run), and are redrawn, never edited.

![transfer at tt](transfer_tt.png)

docs/transfer_tt.png (generated by docs/plots.py from run F): code against interval at tt, the 25
intervals and the three near cases (stages 6, 18 and 33), with the ideal code round(T/12 ps) and the
converter's own end-point line (T_1 5.86 ps, T_40 470.18 ps, 11.9055 ps a code); below, the error against
each. Source X, run F, conv at tt.

![LSB against trim code](lsb_trim.png)

docs/lsb_trim.png (generated by docs/plots.py from run F): the slice's LSB against each chain's trim code,
the other chain at the chosen code, at every corner, and the whole array's LSB at the chosen pair.
Source X, run F, lsb at each corner (the slice's curves at chgtol 1e-16 C).

![DNL and INL of the model's instances](model_linearity.png)

docs/model_linearity.png (generated by docs/plots.py from run F): DNL and INL of the model's 2000
instances at each corner (two mismatch samples of 1000, pooled): median, 0.5 to 99.5 percentiles and
extremes, after a 0 and descending, with the limits (DNL 1 LSB, INL 2 LSB, the stretch INL 1 LSB).
Source M, run F, model.

## Open rows

In run F (signoff/pending holds each pending row's reason):
- missed, pending (these leave clivern SIGNOFF OPEN): arbiter_resolution (0.552 ns at ss_hot, the one
  corner of five outside), near_case_skew (0.396 ps at ss_cold; four corners of five outside),
  bias_ratio_sigma (1.262 ps at tt).
- missed, stretch: inl1_yield (96.7 % at ss_hot sample 1; two of ten samples below 99 %, the other
  98.6 % at ss_cold sample 1).
- met in run F and missed in run E: arbiter_offset_slow (1.156 ps at ss_cold, 30 samples; 1.739 ps in
  run E, with the 3.5 um tails: docs/failures.md F29).
- not met after extraction, pending: clivern_array's lsb (12.021 to 12.384 ps; tdc_inbuf and tdc_bias,
  which its bench simulates as schematics, are not drawn); it leaves clivern_array SIGNOFF OPEN.
- parts of the specification not met: the arbiter is not a TSPC flip-flop (arbiter_tspc); the stage's
  interleaving (layout_interleave); CI's core-minutes (ci_core_minutes); the trim reach and the kick at
  the crossings (crossing_trim_reach, crossing_bias_kick).

## Sources and runs

- **Run F**: `CI=true bash .ci/run` on a clean clone at commit 56c5f14: the netlists, the encoder's RTL,
  `make layout` and the extraction of vdl_stage and vdl_array, pytest (66 passed), then `signoff run
  signoff/clivern.toml` and `signoff run signoff/clivern_array.toml`, both ending SIGNOFF OPEN (the run
  exits 0): 49.9 minutes of wall time and 352 minutes of user time on 8 cores (bash's time). The sign-off's
  reports give 2460.1 s for clivern's spec check and 241.3 s for its faults, and 330.5 s for
  clivern_array's checks in all. Its figures are in build/signoff/clivern/ and build/signoff/clivern_array/
  of that clone: report.json, spec/table.md, spec/values.csv, and each bench's printed figures in
  spec/BENCH/CORNER[_sample_N]/command.log.
  Netlists: vdl_stage from its layout's extraction (`make layout pex`, capacitance only, fingers joined by
  clivern/pex.py), in both configurations; vdl_array from its own extraction the same way (clivern_array
  only); tdc_inbuf and tdc_bias from their xschem schematics, and vdl_cell and vdl_arb too, as LVS's
  reference for the drawn stage (no bench of run F simulates them); sg13g2_buf_1 the kit's
  netlist in clivern's benches and Magic's extraction of the kit's cell in clivern_array's; the encoder
  its RTL (rtl/tdc_enc.sv) in Icarus and, for slack, the routed netlist of flow/flow.sh. The model (M) is
  the model bench in the same run: a nominal run at each of the five corners and two fixed-seed mismatch
  samples at each.
- **Run E**, which this datasheet held before: the same command on a clean clone at da31ae1. Between the
  two, the arbiter's tails MT1/MT2 went from 3.5 um in one finger to 5.25 um in two (docs/failures.md F29)
  and the trim curves' slice decks went to chgtol 1e-16 C (F30); the figures of the tdc_bias-only benches
  (bias_op, bias_mismatch, trim_dac) and of the encoder are the same in both runs; every row of the other
  benches moved but inl_yield (100 % in every sample in both). No figure here is from run E but where a
  line names it.
- **Design runs** outside run F, named where used: the arbiter's pin spread and its mismatch
  sensitivities (`python3 benches/arb_dev.py` on the schematic with the drawn wire, docs/failures.md F29).
- **Crossings**: docs/crossings.md, `make crossings` at 56c5f14 outside CI (the kick bench on the drawn
  stage's extraction, the other benches on schematics), and one more kick run at CI's ff_hot named there.
