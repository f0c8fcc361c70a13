# clivern: vernier time-to-digital converter, 12 ps LSB, 6-bit, 40 MS/s, IHP SG13G2

Datasheet, first cut. Every figure is from run G, the clean-clone run at 5f6be23 (Sources and runs at the
end), unless it names another run; each figure names its source (model, extraction or logic) and the bench
that made it. In run G every analog block is drawn and every bench simulates its extraction (vdl_array's
with the rails' and bias lines' resistance as a ladder). Run G ended **SIGNOFF FAIL** for clivern, and
clivern_array did not run (make stopped; the CI run exited 2): the sign-off's spec check wrote its table and
then stopped with an error of its own while reading near_case_skew's out_of_reach entries, which it takes
as file paths, and its faults check then ran no fault (docs/failures.md F46). The next clean-clone run, at
2b435f5 with those entries as record files, gave the same table to the digit and ended **SIGNOFF OPEN** for
clivern (what failed is on signoff/pending; its three faults caught) and **SIGNOFF PASS** for clivern_array
(DRC, LVS and extraction of the five drawn cells; lsb 12.02 to 12.22 ps on the drawn core; the layout fault
caught), exit 0, 74.2 minutes on 8 cores (README, Results; docs/results.md). By the figures: every locked row of the
specification was met; its stretch row inl1_yield was missed (80.5 % at ss_hot sample 1); of the project's
own rows, bias_ratio_sigma (1.172 ps) and near_case_skew (0.401 ps) were missed, both on signoff/pending;
arbiter_offset_slow, missed in the clean-clone run at 0859ecb (docs/failures.md F38), was met (1.307 ps at
ss_cold), and arbiter_resolution, pending in run F, was met at every corner (0.452 ns at ss_hot). Open rows
lists what is open.

## Features

12 ps LSB over 0 to 420 ps (full scale 470.7 to 476.0 ps) · 6-bit binary code, 0 to 40 · 40 MS/s ·
1.08 to 1.32 V, -40 to 85 C · two-chain vernier of 40 current-starved stages, one regenerative arbiter
with a static keeper a stage · 4-bit coarse trim (start chain) and 4-bit fine trim (stop chain) from one
cascoded bias · bubble-correcting encoder with output register, asynchronous reset · 0.74 mW analog power at
1.2 V and 27 C · stage array 729.2 x 51.0 um, drawn core 1004.5 x 230.9 um · the phase detector of the
all-digital PLL of a 2.4 GHz low-power radio.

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
input buffer's lead L = LSB/2 + t_su, and edges of the same rate on start and stop (Pins), the transfer is
mid-tread: q_k = 1 when T > (k - 1/2)*LSB, and code = round(T / LSB) clipped to 0..40; T <= 0 gives 0.
The arbiter is a 22-device latching mutex with a
restoring cross-coupled PMOS pair (MX1/MX2, against a dead state that held q at mid-rail: docs/failures.md
F27), not the TSPC flip-flop that the specification names (signoff/pending, arbiter_tspc; docs/failures.md
F18, F19). Its inputs are the tails MT1 (d, the start tap) and MT2 (clk, the stop tap), 7.89 um by 0.13 um
in three fingers of 2.63 um each (xschem/vdl_arb.sch; docs/failures.md F38, widened from 5.25 um in two
fingers; run G's extraction of the drawn stage, build/pex/vdl_stage.spice, reads each tail as 7.89 um in
three fingers). Each chain's tap so carries one tail gate and two precharge gates of its arbiter, 1.06 um2
of gate, the same devices on both pins. The delay that this load adds still depends on which edge
arrives first: 0.78 ps (clk) and 0.98 ps (d) of spread at ss_hot, on the schematic with the drawn stage's
wire and the 5.25 um tails as a variant of the sheet (`python3 benches/arb_dev.py --pinload`, a design
run of docs/failures.md F29, before run F and outside both clean-clone runs; not rerun with the 7.89 um
tails); the row
cell_lead_shift measures what it does to a cell's delay (0.393 ps worst in run G, at ss_hot, below).

## Pins

| pin | direction | level | meaning |
|---|---|---|---|
| start | input | CMOS, 0 to vdda; edges of the same rate as stop's: every figure in this datasheet holds for 30 ps edges (0 to 100 %) from 50 ohm on both pins, and with unequal edges (30 ps on one pin and 150 ps on the other) the transfer's offset moves by more than 1 LSB, so conversion_tt fails (Edges of start and stop, under this table) | reference edge: a conversion starts on its rising edge; 50% duty at 40 MHz (high 12.5 ns) |
| stop | input | CMOS, 0 to vdda; edges of the same rate as start's (start's row) | the next DCO edge, gated outside the IP: rises T after start, falls with start; T < 0 is legal and gives code 0 |
| iref | input, current | 10 uA sunk into the pin, from a source with about 1 pF of its own and of wire to ground (as every bench feeds it) | the bias's reference; the pin sits at 0.298 V at tt, and at least 0.73 V below vdda at every corner, so a real current source can feed it |
| trim_s[3:0] | input, static | CMOS, 0 or vdda | coarse trim of the start chain: a higher code gives more current, a shorter t1 and a smaller LSB |
| trim_p[3:0] | input, static | CMOS, 0 or vdda | fine trim of the stop chain: a higher code gives a shorter t2 and a larger LSB |
| clk | input | CMOS, 0 to vddd | the reference inverted: its rising edge (as start and stop fall) registers the code |
| rst_n | input | CMOS, 0 to vddd | asynchronous, active low: clears code |
| code[5:0] | output | CMOS, 0 to vddd | binary count of the stages that hold 1 after bubble correction, 0 to 40 (41 to 63 never occur) |
| vdda | supply | 1.08 to 1.32 V | analog macro: input buffer, both chains, arbiters, bias |
| vddd | supply | 1.08 to 1.32 V | encoder and its 40 input buffers (sg13g2_buf_1) |
| vss | ground | 0 V | common ground |

Edges of start and stop. The input buffer's delay from a pin's 50 % point depends on that pin's edge rate,
so a difference between the edges of start and stop becomes an offset of the whole transfer. The benches of
this project that drive the two pins drive them alike, 30 ps edges (0 to 100 % of the source) through 50 ohm
(benches/conv.py, clivern/slice.py, clivern/trim.py); none drives them with edges of different rates, so
this project's runs give no figure for any other edge rate or pair of rates. The shift of more than 1 LSB
for 30 ps on one pin and 150 ps on the other was found outside this project's benches (the drawn stage's
extraction driven by the extracted tdc_inbuf and tdc_bias, tt, a trim pair near 12 ps). An offset of that
size alone takes conversion_tt, each code within 1 LSB of T / 12 ps, past its limit; conversion_corners is
judged against each corner's own end-point line, which takes out an offset common to every threshold; no run
of this project has that row with unequal edges either.

Sources of the pin figures: iref pin voltage 0.298 V from the conv bench's power deck (extraction, run G,
tt); iref headroom 0.734 V least (ss_cold), from bias_op (tdc_bias's extraction, run G, every corner).
The input capacitance of start, stop, clk and rst_n and the code outputs' drive are not characterised: in
every bench clk and rst_n enter the encoder's RTL through ideal bridges, and the code is read through them.

## Supplies and operating range

| quantity | range | note |
|---|---|---|
| vdda, vddd | 1.08 to 1.32 V | equal in every bench; the power row reads vdda alone |
| temperature | -40 to 85 C | |
| iref | 10 uA, sunk | from outside the IP; its power (vdda x iref) counts in the macro's |
| conversion rate | 40 MS/s | one conversion a 25 ns period |
| input interval T | 0 to 420 ps in the specification; the code reaches 40 at the full scale, 470.7 to 476.0 ps (extraction, run G, lsb) | T < 0 gives 0 |

Corners simulated: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 85 C), ff_cold (ff,
1.32 V, -40 C), ff_hot (ff, 1.32 V, 85 C); slow corners with the kit's worst-case-speed passives, fast
ones with best-case. The crossings outside CI (slow and cold at 1.32 V, fast and hot at 1.08 V, sf, fs,
passives against transistors) are in docs/crossings.md, from `make crossings` at 56c5f14, run F's commit
(outside CI; the kick bench on the stage as drawn then, the other blocks' benches on schematics; not rerun
since the stage was redrawn, F32 and F37, its arbiter's tails widened, F38, and RSHIFT shortened, F40): the
kick misses 0.4 mV at ss 1.32 V -40 C (0.424 mV) and at CI's ff_hot (0.479 mV), and the trim's reach loses its
3 sigma margin where passives cross the transistors (8.49 ps against 7.2 ps, 15.12 ps against 16.8 ps); both
listed in signoff/pending.

## Timing of one conversion

As the conv bench drives it (benches/conv.py): start rises at 0.5 ns, stop T later; both stay high
12.5 ns and fall as clk rises; the code is read 0.25 ns after the clk edge; every edge is 30 ps from a
50 ohm source; rst_n is released at 0.3 ns; one conversion a 25 ns period (40 MS/s). Drawn as in a
stream, where clk is the reference inverted; each of the bench's decks is one conversion from the rest
state, with clk low until it rises at 13.0 ns. The rest state holds each arbiter's tail drains (vdl_arb's
s1, s2) by .ic where a conversion at 40 MS/s leaves them, not at the operating point's value (docs/failures.md
F43); the bench's stream deck (at tt) runs three conversions of 210 ps a period apart, and in run G every
stage's pin skew in the third lay within 0.600 ps of the single conversion's (row stream_skew, stage 40),
and the second and third read code 18, as the single conversion at 210 ps did.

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
| stop edge (50%) to the last q within 10% of a rail ("valid") | at most 6 ns (row valid_time); 4.55 ns worst (ss_cold), 2.05 to 4.21 ns elsewhere | extraction, run G, conv at every corner |
| start and stop high | 12.5 ns; both chains return low within the low half; q holds | bench stimulus |
| clk rising to code read by the bench | 0.25 ns | bench stimulus; the encoder is its RTL here, so the routed encoder's clock-to-output delay is not in it |
| encoder setup and hold slack at 25 ns, 5% derate | setup 1.504 ns (slow Liberty), hold 0.107 ns (fast Liberty) | routed encoder, run G, flow |

## Trim

Each chain's starving current is I_base + code * I_step from the one reference: trim_s (coarse) steers a shift
current through RSHIFT (rppd, 1 by 288 um; 300 um until docs/failures.md F40, where the arbiter's wider tails
had lifted the lowest reachable LSB) that sets the start chain's vbp_s apart from the shared vbp diode, trim_p
(fine) is a cascoded NMOS DAC of unit instances into the stop chain's vbn. The trim acts on the chains only,
never on the arbiters. The procedure, as the benches run it (clivern/trim.py, architecture: Trim):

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
   array runs; the pair kept is the measured one that scores best on its own thresholds. In run G this took
   two array runs at every corner, and the pair kept was the second run's at each (the first pair's array
   LSB was 11.744 to 11.877 ps where the slice had predicted 11.920 to 12.039 ps).

An on-chip calibration is not part of this IP: the trim bits are pins.

| corner | pair (trim_s, trim_p) | LSB of the array at the pair | coarse step (least to most) | fine step (least to most) | fine span |
|---|---|---|---|---|---|
| tt | (10, 12) | 12.084 ps | 0.750 to 1.810 ps | 0.070 to 0.163 ps | 1.857 ps |
| ss_cold | (10, 5) | 12.037 ps | 0.949 to 3.412 ps | 0.265 to 0.464 ps | 5.323 ps |
| ss_hot | (8, 0) | 12.038 ps | 0.664 to 1.924 ps | 0.053 to 0.127 ps | 1.462 ps |
| ff_cold | (10, 4) | 11.976 ps | 0.828 to 1.766 ps | 0.182 to 0.335 ps | 3.736 ps |
| ff_hot | (9, 15) | 12.030 ps | 0.645 to 1.183 ps | 0.049 to 0.088 ps | 1.033 ps |

Source: extraction (vdl_stage, tdc_inbuf and tdc_bias in the slice; vdl_array with the rails' ladder in the
array runs), run G, lsb at each corner (the step and span columns are differences of the slice delays that it
printed, from the decks at chgtol 1e-16 C; the conv bench chose the same pairs). Every step of both chains is
a delay decrease at every corner (t1 and t2 shorter at each higher code); the DAC's current rises at every
step (row trim_monotonic, 1.358 % least, at ss_hot; tdc_bias's extraction, trim_dac). At every corner the pair
kept is the second array run's, chosen from the first run's thresholds; the slice's delays at the kept pair
give 12.329 ps at tt, 12.125 ps at ss_cold, 12.158 ps at ss_hot, 12.231 ps at ff_cold and 12.181 ps at ff_hot,
the array 11.976 to 12.084 ps: the slice reads 0.09 to 0.26 ps over the array (docs/failures.md F43's open
part: the slice's taps decks start from the operating point, the array's from the rest state that a stream
leaves). The pair grid within 1 ps of 12 ps, which the lsb bench prints at every corner, is 0.1280 ps at tt
(the row trim_grid is judged at tt alone), 0.2171 ps at ss_cold, 0.1272 ps at ss_hot, 0.1734 ps at ff_cold and
0.0874 ps at ff_hot.

## Electrical characteristics

The specification's rows, locked in signoff/clivern.limits.toml. Source: **X** extraction: the whole
circuit or a slice of it with every analog block the sign-off's extraction of its drawn layout (vdl_stage,
tdc_inbuf and tdc_bias capacitance only, each device's fingers joined; vdl_array, in the benches that hold
the whole array, Magic's RC extraction with the rails' and bias lines' resistance kept as a ladder between
the stages, clivern.rails), sg13g2_buf_1 the kit's transistor netlist (a schematic); **M** model (its
block benches simulate the same netlists as X); **L** logic (RTL in Icarus, or the routed encoder). Run G
is the clean-clone sign-off run at 5f6be23 (Sources and runs).

| row | limit | figure (worst, where) | other corners | source | run | state |
|---|---|---|---|---|---|---|
| conversion_tt: 25 intervals 0 to 420 ps, worst \|code - T/12 ps\| | <= 1 LSB | 0.708 LSB (tt): 8 for 7.29 at 87.5 ps | | X | G, conv, tt | met |
| conversion_corners: the same against the corner's own end-point line | <= 1 LSB | 0.711 LSB (ss_cold) | 0.625 tt, 0.586 ss_hot, 0.521 ff_hot, 0.487 ff_cold | X | G, conv, every corner | met |
| lsb: mean LSB at the best trim | 10.5 to 13.5 ps | 12.084 ps (tt) | 12.037 ss_cold, 12.038 ss_hot, 11.976 ff_cold, 12.030 ff_hot | X | G, lsb, every corner | met |
| full_scale: interval at which the code reaches its top | >= 420 ps | 470.67 ps (ss_hot) | 476.01 tt, 473.04 ss_cold, 472.72 ff_cold, 474.02 ff_hot | X | G, lsb, every corner | met |
| dnl_yield: instances with every \|DNL\| < 1 LSB, 1000 after trim | >= 99 % | 100 % in every sample | two samples at each of five corners | M | G, model | met |
| inl_yield: \|INL\| <= 2 LSB, end-point line | >= 99 % | 100 % in every sample | two samples at each of five corners | M | G, model | met |
| model_agreement: model mean LSB against the array's | <= 3 % | 2.033 % (tt) | 2.008 ff_cold, 1.517 ff_hot, 1.365 ss_hot, 0.684 ss_cold | M and X | G, model (nominal run at each corner) | met |
| arbiter_offset: sigma of one arbiter's threshold, 30 fixed-seed samples | <= 2 ps | 0.825 ps (tt, 30 samples) | | X | G, arb, tt | met |
| valid_time: stop edge to the last q settled | <= 6 ns | 4.548 ns (ss_cold) | 4.206 ss_hot, 2.804 tt, 2.261 ff_cold, 2.046 ff_hot | X | G, conv, every corner | met |
| power: analog macro at 40 MS/s, 1.2 V, 27 C | <= 1.0 mW | 0.744 mW (tt) | | X | G, conv (power deck), tt | met |
| time_noise (stretch): single-shot noise, an estimate from .noise (noise-charge method) | <= 0.3 LSB rms | 0.145 LSB (1.741 ps, tt), an estimate | | X (.noise at points held along the slice's transitions; see Noise) | G, noise, tt | met (stretch) |
| inl1_yield (stretch): \|INL\| <= 1 LSB | >= 99 % | 80.5 % (ss_hot sample 1) | 84.6 ss_cold sample 1, 92.7 ss_hot sample 2, 94.6 ss_cold sample 2, 97.8 tt sample 1; 99.4 to 100 in the other five samples | M | G, model | missed (stretch) |
| encoder_bench: failed checks against the reference model | 0 | 0 | | L (RTL) | G, enc | met |
| encoder_reset: unknown output bits after reset | 0 | 0 | | L (RTL) | G, enc | met |
| encoder_setup: worst setup slack, slow and fast Liberty, 5% derate | >= 0 ns | 1.504 ns (slow) | 4.226 fast | L (routed) | G, flow | met |
| encoder_hold: worst hold slack, the same | >= 0 ns | 0.107 ns (fast) | 0.439 slow | L (routed) | G, flow | met |
| encoder_routed: routing, DRC and antenna violations | 0 | 0 | | L (routed) | G, flow | met |
| clivern_array lsb: the drawn core's extraction (tdc_core, rails and bias lines a ladder) | 10.5 to 13.5 ps | 12.22 ps (ss_cold) | 12.02 to 12.22 ps over the five corners | X (tdc_core's own extraction) | the clean-clone run at 2b435f5 (run G's code with out_of_reach's record files), array, every corner (docs/results.md) | met |

The states. The sign-off's spec check of run G wrote its table (spec/table.md, spec/values.csv) with every
row's figure and state, and then stopped with an error while judging near_case_skew: that row's
out_of_reach entries in signoff/clivern.toml are three sentences, which the sign-off reads as file paths
(OSError 36, 'File name too long'; build/signoff/clivern/spec.traceback). report.json so holds its verdict
for the 22 rows before that one alone, each passed, from conversion_tt to arbiter_resolution; the states of
near_case_skew and the rows after it (stream_skew, the trim rows, bias_ratio_sigma, trim_monotonic,
bias_headroom, iref_headroom, bias_kick) are spec/table.md's. As in run F, that table words the rows of
the simulated benches "on the schematic"; every bench's netlists are the extractions (its cells.spice
heads each analog block "extracted by the project"). The faults check did not run its faults ("spec does
not run without the fault either"), so run G shows no planted fault caught.

### The project's own rows (the architecture's budgets)

| row | limit | figure (worst, where) | other corners | source | run | state |
|---|---|---|---|---|---|---|
| arbiter_hysteresis: threshold after a 1 less after a 0 | <= 1 ps | 0.208 ps (ss_cold) | 0.168 ss_hot, 0.114 ff_hot, 0.077 ff_cold, 0.035 tt | X | G, lsb | met |
| arbiter_hysteresis_mismatch: the same in each sample, tt and ss_cold | <= 1 ps | 0.358 ps (ss_cold sample 11) | at most 0.142 ps at tt (sample 12); 60 samples | X | G, arb | met |
| arbiter_offset_budget: offset sigma at tt | <= 1.3 ps | 0.825 ps (tt, 30 samples) | | X | G, arb, tt | met |
| arbiter_offset_slow: offset sigma at ss_cold | <= 1.6 ps | 1.307 ps (ss_cold, 30 samples) | | X | G, arb, ss_cold | met |
| arbiter_resolution: settle at threshold +-0.012 ps | <= 0.5 ns | 0.452 ns (ss_hot) | 0.397 ss_cold, 0.235 tt, 0.222 ff_hot, 0.171 ff_cold | X | G, lsb | met in run G; missed at da9b5ee and a76ce94 (stage shields redrawn for the kit's rule M3.e): 0.5428 ns at ss_hot; at 9017b05 (the g inverters widened, docs/failures.md F47) 0.4642 ns at ss_hot, 0.4017 ss_cold, 0.2241 tt, 0.1510 ff_cold in that commit's clean-clone run, and 0.169 ns at ff_hot by `signoff sim signoff/clivern.toml lsb --corner ff_hot` after F48 |
| near_case_skew: near cases' distance from their threshold | <= 0.1 ps | 0.401 ps (ss_hot, near_33_held1) | 0.260 ss_cold, 0.208 tt, 0.167 ff_cold, 0.138 ff_hot | X | G, conv | missed (spec/table.md): pending, out_of_reach with three recorded attempts; the check stopped here (above) |
| stream_skew: a stage's pin skew in a stream's third conversion less from rest (T = 210 ps) | <= 1.2 ps | 0.600 ps (tt, stage 40; codes 18, 18) | | X | G, conv (stream deck), tt | met |
| array_inl: \|INL\| of the array's tap-time thresholds, rails counted | <= 0.15 LSB | 0.078 LSB (ss_hot) | 0.060 tt, 0.053 ss_cold, 0.038 ff_hot, 0.018 ff_cold | X | G, lsb | met |
| cell_lead_shift: a cell's delay change with the other edge 0 to 200 ps behind | <= 0.5 ps | 0.393 ps (ss_hot) | 0.383 ss_cold, 0.321 tt, 0.251 ff_hot, 0.192 ff_cold | X | G, lead | met |
| trim_reach_high: LSB at trim (0, 15) | >= 16.8 ps | 21.26 ps (ff_hot) | 25.45 to 38.60 | X | G, lsb | met |
| trim_reach_low: LSB at trim (15, 0) | <= 7.2 ps | 6.82 ps (ff_hot) | 4.34 to 6.44 | X | G, lsb | met |
| trim_grid: largest gap between pair LSBs within 1 ps of 12 ps | <= 0.2 ps | 0.128 ps (tt) | | X | G, lsb, tt | met |
| trim_monotonic: least step of a chain's current | >= 0 % | 1.358 % (ss_hot) | to 1.598 | X (tdc_bias) | G, trim_dac | met |
| bias_ratio_sigma: LSB error from the bias's mismatch, before trim | <= 0.4 ps | 1.172 ps (tt, 30 samples) | | X (tdc_bias) | G, bias_mismatch, tt | missed: pending |
| bias_headroom: least Vds - Vdsat of the mirrors | >= 0.05 V | 0.056 V (ff_hot) | 0.060 ss_hot to 0.132 tt | X (tdc_bias) | G, bias_op | met |
| iref_headroom: vdda less the iref pin | >= 0.25 V | 0.734 V (ss_cold) | 0.773 to 1.069 | X (tdc_bias) | G, bias_op | met |
| bias_kick: a bias line's disturbance as an edge passes | <= 0.4 mV | 0.387 mV (tt, vbn_p) | vbn_s 0.352, vbp_s 0.272, vbp_p 0.206 | X (vdl_array's extraction with the ladder, tdc_bias's) | G, kick, tt | met |

conv's near cases (review W5): intervals set beside the converter's own thresholds at stages 6 and 33 from
decks whose arbiters hold 1, 18 from a deck holding 0, and 40 from both, each tried twice at most; valid_time
takes every q of every try (its worst, 4.548 ns at ss_cold, is near_40_held0's). Each try's code is judged
as the conversion rows judge its corner (docs/failures.md F45): against T / 12 ps at tt, 0.554 LSB worst, and
against the corner's own end-point line elsewhere, 0.721 LSB worst (ss_cold); against T / 12 ps the slow
corners read 1.042 LSB (ss_cold) and 1.114 LSB (ss_hot), the corner's offset and gain that
conversion_corners removes (run G, conv at every corner: near_code_err_lsb, near_fit_err_lsb).

## Mismatch error budget

Per code, DNL's sigma splits between the stage it adds and the two arbiters that bound it:

    sigma_DNL^2 = sigma_stage^2 + 2 sigma_arb^2        sigma_stage = sigma(t1_k - t2_k), sigma_arb = sigma(o_k)

End-point INL grows as a pinned random walk of sigma_stage, plus sigma_arb. The bias moves a whole chain,
so its mismatch is a gain error that the trim removes; what remains is the trim's resolution and, for an
instance beyond the trim's reach, a clipped code. Noise blurs a transition but does not move it: DNL and
INL come from mean thresholds, and noise is its own figure (time_noise).

| contributor | what it moves | budget, tt / slowest corner (architecture) | measured sigma (run G) | share of the random sigma_DNL^2 (M, run G) |
|---|---|---|---|---|
| delay cells (sigma_stage) | each code's width | 1.0 ps / 1.4 ps | M (the 40 stages of one array transient in each sample's draw): 1.242 and 1.010 ps at tt, 1.659 and 1.312 ps at ss_cold, 1.640 and 1.280 ps at ss_hot, 0.823 to 1.083 ps at the fast corners | 65.51 and 49.03 % at tt; 34.42 to 56.12 % at the slow corners; 49.69 to 73.34 % at the fast corners |
| arbiters (sigma_arb) | each threshold | 1.3 ps / 1.6 ps | two figures of two things. X (arb bench, 30 samples a corner): one arbiter from chip to chip, each sample redrawing the arbiter with its slice and the bias, so it holds the bias's chip-to-chip part too: 0.825 ps at tt, 1.307 ps at ss_cold. M (24 slices a sample, after a 0, in one deck at the chip's pair): between the arbiters of one chip on one bias, the part that DNL sees: 0.628 and 0.742 ps at tt, 1.051 and 1.194 ps at ss_cold, 1.147 and 1.172 ps at ss_hot, 0.453 to 0.605 ps at the fast corners (24 slices: each known to about 15 %) | 34.49 and 50.97 % at tt; 43.88 to 65.58 % at the slow corners; 26.66 to 50.31 % at the fast corners |
| bias (chain ratio) | the LSB before trim (gain) | ratio 0.5 %, about 0.4 ps of LSB | 1.172 ps of LSB (X, tdc_bias's extraction, bias_mismatch, 30 samples at tt; row bias_ratio_sigma); M: sigma of the two chains' relative gain difference 1.237 and 1.443 % at tt, 0.785 to 1.939 % over the ten samples | 0 % in every sample (a gain error, which the end-point line removes); the share of instances that the trim cannot reach: run G gives no figure |
| trim resolution | the LSB after trim | pair grid 0.2 ps at tt | 0.1280 ps grid at tt (X, lsb); 0.0874 to 0.2171 ps at the other corners | not among the model's shares (cells, arbiters, bias): run G gives no figure |
| total random sigma_DNL | | <= 2.6 ps (0.22 LSB) at the slowest corner | M: 0.1278 and 0.1189 LSB at tt, 0.1842 and 0.1790 LSB at ss_cold, 0.1867 and 0.1832 LSB at ss_hot, 0.0963 to 0.1115 LSB at the fast corners | 100 % |
| systematic pattern p_k (not random) | each threshold, alike in every instance | none budgeted | M: systematic_inl_lsb, the end-point INL of p_k on a perfect instance: nominal runs 0.161 LSB at tt, 0.189 at ss_cold, 0.236 at ss_hot, 0.071 at ff_cold, 0.111 at ff_hot; in the sample runs (the lead part alone, F42) 0.063 to 0.238 LSB | not in the shares: it shifts every instance's thresholds alike |

The model's figures are from its nominal run and two fixed-seed mismatch samples at each corner (`python3 -m
model` through the sign-off in run G; model/__main__.py), sample 1 first where two are named. Since run F the
model bisects 24 arbiter slices side by side in one deck at the chip's pair, on one bias, so its sigma_arb is
the spread between the arbiters of one chip (review W3; docs/failures.md F41, F42); the arb bench's is one
arbiter from chip to chip with the bias redrawn. F41 found the bias's part of the arb bench's sigma small:
0.21 ps of 0.756 ps at tt over 8 samples with the bias lines held (F41's design run, `signoff sim
signoff/clivern.toml arb --corner tt --samples 8 --at hold=1`); what else makes the arb bench's figure larger
than the model's (the driver stage, the edges' shape, the period) is not yet paired. Every model instance also
carries a systematic threshold pattern p_k: the cell's delay against the lead at its arbiter summed along the
array, plus, in the nominal run only, the array transient's bow with the rails counted (review W4; F42: a
sample's own bow is its mismatch, which e_k draws again); its lead part moves stage 40's threshold by -0.81 ps
at tt and -3.86 ps at ss_cold (nominal runs, lead_shift_ps). In the sample runs the array of 40 extracted
stages, simulated at the model's pair in the sample's draw, differs from the model's LSB by 0.08 to 9.89 %
(array 10.937 to 12.388 ps); model_agreement is judged on the nominal runs alone (0.684 to 2.033 %).
sigma_stage stands over the architecture's budget in both tt samples (1.242 and 1.010 ps against 1.0 ps)
and in sample 1 at the slow corners (1.659 and 1.640 ps against 1.4 ps); the total random sigma_DNL stays
within its budget (0.187 LSB worst, ss_hot sample 1, against 0.22 LSB).

The arbiter's offset comes from its sensing devices' own mismatch. On the schematic with the drawn wire at
ss_cold (a design run of F29, before run F and outside both clean-clone runs: `python3 benches/arb_dev.py`,
10 mV gate-offset runs, with the 3.5 um tails; docs/failures.md F29, xschem/vdl_arb.sch) the threshold moved 0.14
ps per mV of a tail's (MT1, MT2) gate offset, 0.11 ps per mV of a cross N's (MN1, MN2), 0.03 ps per mV of a
pull-up's (MK1, MK2), and under 0.002 ps per mV of the inverters', the precharge devices' and the restoring
P's. The sheet gives the tails now 1.03 um2 of gate (7.89 by 0.13 um; sigma Vt 3.9 mV) and the cross N 0.34
um2 (2.6 by 0.13 um; 6.7 mV); F38 puts the design's own sigma at ss_cold near 1.33 ps with these tails, from
F29's sensitivities. Run G's 30 fixed-seed samples gave 1.307 ps at ss_cold (1.715 ps in the clean-clone run
at 0859ecb with the 5.25 um tails, a new draw of the same 30 samples: F38; 1.156 ps in run F); on that run's
draw the 7.89 um tails gave 1.519 ps (F38's design run). Thirty samples are one draw; the row's limit is 1.6
ps.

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
| offset sigma at tt | 1.95 ps (8 samples) | 0.825 ps (30 samples) |
| offset sigma at ss_cold, the slowest corner | 2.88 ps (8 samples) | 1.307 ps (30 samples) |
| resolution at threshold, slowest corner | 1.42 ns at ss_cold (0.71 ns at tt) | 0.397 ns at ss_cold; 0.452 ns at ss_hot, its slowest (0.235 ns at tt) |
| energy a conversion, near threshold | 103 fJ | 56.6 fJ far from the threshold (52.4 fJ before the output stage was widened), with the tails as they were then |
| hysteresis (threshold after a 1 less after a 0) | at most 0.69 ps | at most 0.358 ps in the arb bench (ss_cold, sample 11 of 30); 0.208 ps at the nominal point (lsb, ss_cold); the model's 24 slices a sample read more, up to 1.466 ps at ss_cold and 3.460 ps at ss_hot (arb_hyst_max_ps; not a row, not analysed) |
| DNL yield by the plan's equation at ss_cold | 83.3 % | 99.995 % |
| DNL yield by the model bench | not run (the rival is not netlisted) | 100 % in both samples at ss_cold, and in all ten samples at the five corners |

Sources. TSPC: schematic with the drawn wire estimated, `signoff sim signoff/clivern.toml arb --samples 8`
at tt and ss_cold and `python3 -m benches.arb_dev` (docs/failures.md F19); its energy from arb_dev at tt.
Mutex: run G at 5f6be23, on the drawn stage's extraction (tails 7.89 um in three fingers, F38) with
tdc_inbuf's and tdc_bias's extractions: the arb bench's 30 fixed-seed samples at tt and at ss_cold for the
offset sigma and the hysteresis in each sample (rows arbiter_offset, arbiter_offset_slow,
arbiter_hysteresis_mismatch); the lsb bench at every corner for the resolution at the threshold +-0.012 ps
and the nominal hysteresis (rows arbiter_resolution, arbiter_hysteresis); the model bench's two samples a
corner for its DNL yield (row dnl_yield). Its energy from arb_dev at tt on the arbiter as extracted at the
time of docs/failures.md F25 (a design run, before the tails were widened in F29 and F38; not rerun). The
arb bench's own samples, which bisect one arbiter with its slice, resolved in at most 0.334 ns at tt and
0.591 ns at ss_cold (sample 23); the row arbiter_resolution is the lsb bench's nominal arbiter.
The plan's equation (architecture, Model) takes each of the 39 codes as independent, sigma_DNL^2 =
sigma_stage^2 + 2 sigma_arb^2, with the offset sigma above as sigma_arb, and gives the chance that all 39
codes hold |DNL| < 1 LSB as P = (2 Phi(1/sigma_DNL) - 1)^39, sigma_DNL in LSB of 12 ps. For the TSPC cell
(F19) sigma_stage was the model's 1.19 ps at ss_cold (run F, sample 1): with 2.88 ps, sigma_DNL is 0.354
LSB and the yield 83.3 %. For the mutex, sigma_stage is the model's 1.659 ps at ss_cold (run G, sample 1)
and sigma_arb the arb bench's 1.307 ps at ss_cold (run G, 30 samples), computed with python3:

    sigma_DNL = sqrt(1.659^2 + 2 x 1.307^2) = 2.484 ps = 0.2070 LSB
    1 / sigma_DNL = 4.831;  Phi(4.831) = 0.9999993
    P = (2 x 0.9999993 - 1)^39 = 0.99995, 99.995 %

(with sample 2's sigma_stage, 1.312 ps: sigma_DNL 0.1889 LSB, P 99.9995 %; with run G's 1.659 ps the TSPC's
2.88 ps would give sigma_DNL 0.366 LSB and 78.0 %, where the column keeps F19's figure). These are
estimates by the equation, not the model bench's instances; the arb bench's sigma holds the bias's
chip-to-chip part too, where the model's sigma_arb at ss_cold (1.051 and 1.194 ps, Mismatch error budget)
is the arbiter-to-arbiter part alone.

## Noise (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the time noise is an
estimate by the noise-charge method (benches/noise.py; its method in docs/noise.md): .noise at points held
along each switching node's transition in a transient of the slice, the arbiter as a linear time-varying
circuit, the bias lines' .noise weighted by each line's delay per volt. Run G, noise bench at tt, mid trim
code (8, 8): cells 0.438 ps (80 cells), bias lines 1.683 ps from 1 kHz (1.224 ps from 10 kHz, 0.565 ps from
100 kHz), arbiter 0.066 ps (input-referred), input buffer 0.051 ps; 1.741 ps in all, 0.145 LSB rms. The
bench's own check: a 1 fC charge on the start cell's x moves its crossing by 0.868 times the predicted shift
and the cell's output by 0.782 times it. Source: extraction (the slice and the held
points on vdl_stage's extraction, tdc_inbuf's held points on its extraction, the bias lines from tdc_bias's
extraction loaded by 42 extracted stages; iref the bench's noiseless 10 uA). In run F (56c5f14, tdc_inbuf
and tdc_bias schematics) the same bench gave 1.765 ps, 0.147 LSB.

## Layout

| block | size | source |
|---|---|---|
| vdl_stage (start cell, stop cell, arbiter; the tails MT1/MT2 in three fingers) | 16.8 x 51.0 um (857 um2) | the GDS that run G's `make layout` wrote (layout/vdl_array.tcl), its top cell's bounding box read with KLayout |
| vdl_array (40 stages, an end dummy at each end, bias decoupling cmim at both ends, TopMetal2 supply straps over its length) | 729.2 x 51.0 um (0.0372 mm2; budget 0.04 mm2): 42 stages of 16.8 um abutted, 11.8 um of decoupling at each end | the same way (layout/vdl_array.tcl) |
| tdc_inbuf | 6.3 x 35.0 um (221 um2) | the same way (layout/tdc_inbuf.tcl) |
| tdc_bias | 248.4 x 226.9 um (0.0564 mm2), most of it the bias lines' 45 pF of cmim | the same way (layout/tdc_bias.tcl) |
| tdc_core (tdc_inbuf, tdc_bias and vdl_array joined) | 1004.5 x 230.9 um outline (0.232 mm2; the plan's macro budget 0.08 mm2, where the blocks' own areas add to 0.094 mm2: signoff/pending, area_macro) | the same way (layout/tdc_core.tcl) |
| encoder | routed by flow/flow.sh (run G's flow bench); not placed in tdc_core | |

![the drawn stage array](layout_array.png)

docs/layout_array.png: the drawn array whole (top) and its head end magnified (bottom), drawn by
layout/pictures.py (`make pictures`); it was last committed in 0859ecb, before the tails were widened (F38)
and RSHIFT shortened (F40), and it is not a file of run G (nor of run F). docs/layout_stage.png, docs/layout_bias.png and docs/layout_core.png date from the same
commit. Run G did not check the drawn layouts: `signoff run signoff/clivern_array.toml`, which holds DRC,
LVS and the layout fault, did not run, since make stopped at clivern's failed sign-off (Sources and runs);
the clean-clone run at 2b435f5 ran it on the same drawings: SIGNOFF PASS (docs/results.md).
The last clean-clone run that ran it, at 0859ecb (docs/results.md; the README's Results), gave DRC no
violation for tdc_core, vdl_array, vdl_stage, tdc_inbuf and tdc_bias, LVS matched (2109 devices and 53
ports for tdc_core, 2026 and 48 for vdl_array, 48 and 11 for vdl_stage, 74 and 15 for tdc_bias, 9 and 6 for
tdc_inbuf), and the planted fault head_dummy_bridged caught by LVS; the tails' and RSHIFT's redrawing since
was checked by design runs (F38, F40: DRC 0, LVS match). The interleaving of the two chains' starving
devices and cmim that the architecture plans is not drawn (signoff/pending, layout_interleave), nor the
encoder's first cell beside each arbiter (review W2; signoff/pending, layout_q_buffers).

## Figures

Drawn by `python3 docs/plots.py RUNFOLDER --run TEXT` from a sign-off run folder; the PNGs are generated
(their metadata says so and names the run), and are redrawn, never edited. The three plots below are run
F's, not run G's: they were drawn from run F's folder (clean clone at 56c5f14) and have not been redrawn
from run G, so their figures and the captions' figures are run F's, on the stage as drawn then (5.25 um
tails, no rails' ladder, tdc_inbuf and tdc_bias schematics). Run G's figures are in the tables above.

![transfer at tt](transfer_tt.png)

docs/transfer_tt.png (run F's plot, generated by docs/plots.py from run F; not redrawn from run G): code
against interval at tt, the 25 intervals and the three near cases (stages 6, 18 and 33), with the ideal code
round(T/12 ps) and the converter's own end-point line (T_1 5.86 ps, T_40 470.18 ps, 11.9055 ps a code); below,
the error against each. Source: the drawn stage's extraction in run F, conv at tt (run G's end-point line at
tt: T_1 4.71 ps, T_40 474.37 ps, 12.0427 ps a code; conv at tt).

![LSB against trim code](lsb_trim.png)

docs/lsb_trim.png (run F's plot, generated by docs/plots.py from run F; not redrawn from run G): the slice's
LSB against each chain's trim code, the other chain at the chosen code, at every corner, and the whole array's
LSB at the chosen pair. Source: the drawn stage's extraction in run F, lsb at each corner (the slice's curves
at chgtol 1e-16 C); run G's pairs and steps are in the Trim table.

![DNL and INL of the model's instances](model_linearity.png)

docs/model_linearity.png (run F's plot, generated by docs/plots.py from run F; not redrawn from run G): DNL
and INL of the model's 2000 instances at each corner (two mismatch samples of 1000, pooled): median, 0.5 to
99.5 percentiles and extremes, after a 0 and descending, with the limits (DNL 1 LSB, INL 2 LSB, the stretch
INL 1 LSB). Source M, run F, model (12 arbiter slices a sample then, no systematic pattern p_k:
docs/failures.md F42).

## Open rows

In run G (signoff/pending in the clone at 5f6be23 holds each pending row's reason; the CI log prints it):
- the sign-off's own checks: spec ended in an error while judging near_case_skew (its out_of_reach
  entries, three sentences, read as file paths: OSError 36), and faults ran none of its three planted
  faults ("spec does not run without the fault either"): clivern SIGNOFF FAIL; make then stopped, so
  clivern_array (DRC, LVS, extraction, its lsb row, head_dummy_bridged) did not run in run G.
- missed, pending: near_case_skew (0.401 ps at ss_hot; all five corners outside, 0.138 ps least at ff_hot;
  out_of_reach with three recorded attempts, F15, F21), bias_ratio_sigma (1.172 ps at tt, on tdc_bias's
  extraction; F17, and F44's fourth try not taken).
- missed, stretch: inl1_yield (80.5 % at ss_hot sample 1; five of ten samples below 99 %: 84.6 % ss_cold
  sample 1, 92.7 % ss_hot sample 2, 94.6 % ss_cold sample 2, 97.8 % tt sample 1).
- met in run G and missed before: arbiter_offset_slow (1.307 ps at ss_cold over 30 samples; 1.715 ps in
  the clean-clone run at 0859ecb with the 5.25 um tails, F38), arbiter_resolution (0.452 ns at ss_hot;
  0.552 ns in run F, 0.542 ns at 0859ecb).
- clivern_array's lsb: no figure in run G; met in the clean-clone run at 2b435f5 (12.02 to 12.22 ps on the
  drawn core's extraction, DRC 0 and LVS match for the five drawn cells, the layout fault caught).
- parts of the specification not built or not met (the project's keys in signoff/pending): the arbiter
  is not a TSPC flip-flop (arbiter_tspc, waived at review W6: Deviation from the specification); the
  stage's interleaving (layout_interleave); the encoder's first cell beside each arbiter (layout_q_buffers,
  review W2); the macro's area (area_macro); the rails' ladder against the whole RC extraction
  (rails_ladder_check); the bias lines' slopes at each corner (slopes_per_corner, review W8); CI's
  core-minutes (ci_core_minutes; run G took 69.9 minutes of wall time and 493 minutes of user time on 8
  cores for clivern alone); the trim reach and the kick at the crossings (crossing_trim_reach,
  crossing_bias_kick).

## Sources and runs

- **Run G: 5f6be23**: `CI=true bash .ci/run` on a clean clone at commit 5f6be23: the netlists, the encoder's
  RTL, `make layout` (vdl_stage within vdl_array, tdc_inbuf, tdc_bias, tdc_core) and `make pex` (each
  device's fingers joined by clivern/pex.py; the RC extractions of vdl_array and tdc_core reduced by
  clivern/rails.py to a ladder on the rails and bias lines, 1335 and 1747 ladder resistors, every change of
  an effective resistance within 1 %), pytest (77 passed), then `signoff run signoff/clivern.toml` and
  `signoff run signoff/clivern_array.toml`. clivern ended SIGNOFF FAIL (spec and faults in error, Open
  rows), make stopped before clivern_array, and the run exited 2: 69.9 minutes of wall time and 493 minutes
  of user time on 8 cores (bash's time); the sign-off's report gives 3790.2 s for clivern's spec check and
  145.7 s for its faults. Its figures are in build/signoff/clivern/ of that clone: report.json (the 22 rows
  it judged), spec/table.md and spec/values.csv (every row), spec.traceback, and each bench's printed
  figures in spec/BENCH/CORNER[_sample_N]/command.log (run.log for the decks bias_op, bias_mismatch and
  kick); the CI log printed signoff/pending before the sign-off.
  Netlists: every analog block in every bench of clivern is the sign-off's extraction of its drawn layout
  (each bench's cells.spice heads tdc_inbuf, vdl_stage, vdl_array and tdc_bias "extracted by the project"):
  vdl_stage, tdc_inbuf and tdc_bias capacitance only, fingers joined; vdl_array, in the benches that hold the
  whole array (lsb, conv, model), Magic's RC extraction with the rails' and bias lines' resistance kept as
  a ladder between the stages; vdl_cell and vdl_arb from their xschem schematics only as LVS's reference
  for the drawn stage (no bench simulates them); sg13g2_buf_1 the kit's netlist; the encoder its RTL
  (rtl/tdc_enc.sv) in Icarus and, for slack, the routed netlist of flow/flow.sh. clivern_array's bench,
  which simulates tdc_core's own extraction (the core's rails and bias lines a ladder), did not run. The model (M) is the
  model bench in the same run: a nominal run at each of the five corners and two fixed-seed mismatch
  samples at each.
- **Run F: 56c5f14**, which this datasheet held before: the same command on a clean clone at 56c5f14, both
  configurations SIGNOFF OPEN, 49.9 minutes of wall time and 352 minutes of user time on 8 cores. There
  vdl_stage was the one drawn block in clivern's benches (the array as 42 extracted stages, rails ideal;
  tdc_inbuf and tdc_bias schematics), the tails 5.25 um in two fingers, RSHIFT 300 um, the model 12
  arbiter slices a sample and no systematic pattern, and every deck started from the operating point.
  Between the two: the stage's supply redrawn with TopMetal2 straps and per-stage decoupling and the rails
  counted as a ladder (review W1, docs/failures.md F32 to F35, F37); tdc_inbuf, tdc_bias and the core drawn
  and extracted (issue 12); the tails 7.89 um in three fingers (F38); RSHIFT 288 um (F40); the model's 24
  arbiter slices between the arbiters of one chip on one bias, and the pattern p_k (review W3, W4; F41,
  F42); the rest state's tail drains (F43); conv's near cases and stream deck (review W5, W8; F45). The
  clean-clone run at 0859ecb between them (the README's Results) is quoted only where a
  line names it. No figure here is from run F but where a line names it.
- **Design runs** outside both clean-clone runs, named where used: the arbiter's pin spread and its
  mismatch sensitivities (`python3 benches/arb_dev.py` on the schematic with the drawn wire, F29's runs
  before run F, with the 3.5 um tails and the sheet's variants); the TSPC rival's figures (F19).
- **Crossings**: docs/crossings.md, `make crossings` at 56c5f14 outside CI (the kick bench on the stage's
  extraction as drawn then, the other benches on schematics), and one more kick run at CI's ff_hot named
  there; not rerun on the design of run G.
