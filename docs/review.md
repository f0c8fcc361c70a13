# clivern: the project's review table

One row for each finding of the design review of the plan (R1 to R12), with the run or test that shows it
handled, or 'open' and the part it waits for. The findings themselves are in the design review of the
plan (clivern: design review of the plan, the table of findings); the cases of the second review
of the plan are in docs/design_review.rst. The rows V1 to V9 are the review of the first cut (clivern: design
review of the plan, the section Review of the first cut). Figures marked CI are from the clean-clone run
(`bash .ci/run`) named in the README's Results; every analog block is drawn and every bench simulates its
extraction (the array's and the core's with their rails and bias lines as a ladder, clivern.rails). Other
figures name their design run. The rows W1 to W8 are the review of the drawn stage (clivern: design
review of the plan, the section Review of the drawn stage).

| id | what the plan does about it | run or test that shows it | state |
|---|---|---|---|
| R1 | vdl_arb decides by regeneration: a latching mutex whose decision nodes stop near 0.8 V at a tie, where its cross devices still conduct; conv has three near cases set beside the converter's own thresholds, tried again until within 0.05 ps of their targets | `signoff sim signoff/clivern.toml lsb --corner C` prints resolve_ns (project row arbiter_resolution, 0.5 ns); conv's near_K_skew_ps (project row near_case_skew, 0.1 ps) and valid_ns | resolves within 0.5 ns, 0.012 ps from threshold, at four corners; 0.552 ns at ss_hot (clean-clone run at 56c5f14, with the tails widened for the offset, F29; signoff/pending, F23, F25); the restoring cross P keeps q off mid-rail after any tie (F27); near cases within 0.1 ps at ff_hot only, 0.40 ps worst (ss_cold; F15, signoff/pending); valid_time 4.29 ns worst (ss_cold) |
| R2 | one sign convention, t_su > 0 when start must lead; the lead L = LSB/2 + t_su is set in tdc_inbuf from the array's first threshold | lsb and conv print tsu_ps and t_1_ps (the first threshold, ideally LSB/2); conv's code_err_lsb at tt | t_su is +2.7 to +6.1 ps over the corners (lsb, clean-clone run at 56c5f14); tdc_inbuf's stop path lags (9.4 fF of MIM); t_1 5.9 ps at tt (conv); conversion_tt 0.58 LSB |
| R3 | coarse start trim (steered shift current), fine stop trim (unit NMOS DAC); the pair chosen over a dense sweep of 0 to 420 ps at tt, never over the test's intervals (V4) | lsb prints trim_s, trim_p and grid_ps (project row trim_grid, 0.2 ps at tt) | grid 0.125 ps at tt (clean-clone run at 56c5f14): met; the trim curves run at chgtol 1e-16 C, since at 1e-14 C the grid took the step noise (0.17 to 0.20 ps, F30) |
| R4 | one reference, one shared vbp diode; reach required at every corner with 3 sigma + 1 ps of the measured ratio sigma | lsb prints reach_max_ps and reach_min_ps (rows trim_reach_high 16.8 ps, trim_reach_low 7.2 ps); bias_mismatch prints the ratio error (row bias_ratio_sigma) | reach met at every corner (21.19 and 6.63 ps at ff_hot, clean-clone run at 56c5f14); the ratio sigma is 1.26 ps against 0.4 ps (F17, signoff/pending) |
| R5 | cascoded bias: cascoded NMOS DACs and steering DAC, mirrors left single argued on the sheet (F17); iref pin voltage printed | bias_op at every corner (project rows bias_headroom, iref_headroom); conv prints iref_pin_v at tt | met at every corner: 0.056 V least margin (ff_hot), iref headroom 0.73 V least (ss_cold) |
| R6 | budgets at the slow corner too; the model at every corner | model bench: dnl_yield, inl_yield at five corners, two mismatch samples each (CI) | the model is built (model/); yields in the README's Results |
| R7 | every mismatch contributor sized: starvers 6.4 and 8.3 um2, switches 0.42 to 2.6 um2, cmim 5.3 um2; the arbiter's cross pair 0.34 um2, tails 0.68 um2 (0.46 until F29) | the model prints sigma_stage_ps and sigma_arb_ps from independent stages and arbiters of each sample, and the shares of the DNL variance | in the model's samples (clean-clone run at 56c5f14) sigma of a stage 0.70 to 1.33 ps, of an arbiter 0.38 to 0.73 ps (12 slices a sample, so each sigma known to about 21 %), the arbiters 31 to 47 % of the DNL variance, the bias none against the end-point line; the arb bench's 30 samples give 0.68 ps at tt and 1.16 ps at ss_cold |
| R8 | tap times with the stop launched late; the LSB printed both ways at tt | lsb prints lsb_together_ps at tt; F7 showed 500 ps was not late enough for 40 stages: 1000 ps | done |
| R9 | the model takes its parameters from block benches (a stage between two stages at each trim code, 12 arbiter slices bisected side by side, 40 bias instances) and is compared with the array of 40 extracted stages at its own trim; the array's LSB never enters it | model bench, lsb_err_pct (row model_agreement) | 0.44% at tt and 0.29% at ss_cold in design runs (F26); CI in the README |
| R10 | trim search on a three-stage slice from a near guess, the array checked at the chosen pair; each conversion a deck of its own from the rest state, four at a time | README: the measured time of one conversion and of one conv run, core-minutes by bench | done; the whole run is over the 200 core-minutes of V6 (F28, signoff/pending) |
| R11 | the .noise estimate counts both chains, the bias lines, the arbiter and the buffer | `signoff sim signoff/clivern.toml noise --corner tt` prints each part | estimate only, as the specification says |
| R12 | 6.5 pF and 16 pF of cmim on the bias lines, and in each stage 26 fF (vbn) and 40 fF (vbp) to the local rails | kick bench (project row bias_kick, 0.4 mV); the planted fault bias_decap_slip (CDPS entered as 1 unit of 16, on the sheet and in the drawing) fails it | met at tt: 0.385 mV with the rails' ladder (design run at c02ae67), after the stage's vbn landing was moved off the out node's plate (F37) |
| V1 | one vbp diode of three unit instances shared by both chains, the coarse trim a steered current through a kit resistor, unit DACs | bias_mismatch (30 samples at tt, row bias_ratio_sigma); the reach rows from its sigma | open: 1.26 ps against 0.4 ps, inside the trim's reach (F17, signoff/pending) |
| V2 | the arbiter: a 22-device latching mutex that decides at the input edges, cross pair 2.6 um and output stage widened after the drawing (F25), restoring cross P against a held mid-rail q (F27) | arb, 30 samples at tt (locked row arbiter_offset) and at ss_cold (project rows) on the extracted stage | at 0859ecb (clean-clone run, the redrawn stage, a new draw of the 30 samples) 1.071 ps at tt (budget 1.3, met) and 1.715 ps at ss_cold (budget 1.6, missed: F38); at 56c5f14 0.68 ps at tt and 1.16 ps at ss_cold (met; 1.74 ps before the tails were widened to 5.25 um, F29, whose per-device parts put the sigma near 1.45 ps); hysteresis at most 0.38 ps in every sample (clean-clone run at 56c5f14); a latch regenerating through cross-coupled P was slower (F25); the restoring P's own mismatch moves the threshold by under 0.02 ps for 30 mV (F27) |
| V3 | conv's end-point line and near cases from the converter's own thresholds, T_k = T - (skew_k - t_su) from the conversions' pin skews; a row on the near cases' distance | conv at every corner (rows conversion_corners, near_case_skew) | conversion_corners met at every corner (0.665 LSB worst, ss_cold); near cases 0.40 ps at ss_cold (F15, signoff/pending); the lead bench's row cell_lead_shift 0.375 ps worst against 0.5 (clean-clone run at 56c5f14) |
| V4 | the pair chosen over a dense sweep of 0 to 420 ps at tt (0.25 ps steps), the LSB nearest 12 ps elsewhere | lsb and conv print the pair | done |
| V5 | cascodes on every DAC, mirrors left single argued on the sheet | bias_op at every corner | met (0.056 V least margin); at the crossings (docs/crossings.md, `make crossings` at 56c5f14) the headroom holds everywhere (0.056 V least, ff 1.08 V 85 C), the trim's reach loses its margin where passives cross the transistors and the kick misses at ss 1.32 V -40 C (signoff/pending) |
| V6 | 22-device arbiter, single conversions, bisection from a near guess, the power deck at tt only, KLU in conv's decks; the model's arbiters in one deck | README, core-minutes by bench | open: out of reach at the locked rows' content and this simulator's cost, with three recorded rounds (F12, F16, F28; signoff/pending, ci_core_minutes); figures in the README |
| V7 | vdl_stage drawn once and stepped 42 times (layout/vdl_array.tcl), cmim decoupling at both ends; clivern.toml lists the stage with its layout, clivern_array.toml the array | `signoff run signoff/clivern_array.toml` (DRC, LVS, the array row lsb at five corners, the layout fault); every clivern bench on the extraction | DRC 0, LVS match for vdl_stage and vdl_array; the array row lsb 12.02 to 12.38 ps on the drawn array's extraction, open while tdc_inbuf and tdc_bias are not drawn (clean-clone run at 56c5f14; signoff/pending); start/stop chain-node and pin capacitance differences <= 0.02 fF; the chains' interleaving is not drawn (signoff/pending, layout_interleave) |
| V8 | the kick bench loads the array's 42 real stages; unit DAC instances; the tdc_bias sheet notes rewritten from the netlist | kick at tt (0.297 mV, clean-clone run at 56c5f14); trim_grid row | done |
| V9 | the noise bench estimates each switching node's time noise as its noise charge over the transition window (from .noise at eight points along the transition) over the charge the transition moves; each source printed; an estimate | `signoff sim signoff/clivern.toml noise --corner tt` (docs/noise.md) | 0.147 LSB rms at tt (stretch limit 0.3; clean-clone run at 56c5f14): cells 0.43 ps, bias lines 1.71 ps (over their 0.7 ps budget: the vbp diodes' flicker noise), arbiter 0.08 ps, buffer 0.05 ps |
| W1 | the array's rails counted: the sign-off's RC extraction reduced to a ladder on the rails and bias lines (clivern.rails, `make pex`), vdl_array listed with it in both configurations; the supply redrawn: TopMetal2 straps over the whole array tied to every stage, one pin each at the straps' middle, per-stage cmim vdda-vss, vbp-vdda, vbn-vss (F32); KLU for the ladder's decks (F34); the core's pins on the straps (F35) | lsb prints array_inl_lsb (project row array_inl, 0.15 LSB at every corner); conv (conversion_tt, conversion_corners) and the array bench simulate the ladder | the fault reproduced first on the array at dbf8a7e: INL 0.717 LSB at tt, conversion_tt 1.625 LSB (F32); after the redrawing array_inl 0.076 LSB at tt (lsb, design run at c02ae67), 0.072 LSB in the drawn core (array bench); the check against the whole RC extraction is not within 0.05 LSB (F33, signoff/pending rails_ladder_check) |
| W2 | the encoder's first cell drawn beside each arbiter and q brought to the array's edge | none yet | open: not built (signoff/pending, layout_q_buffers); the core's q pins stand on the arbiters' q inside the stages |
| W3 | the model takes the sigma between the arbiters of one chip on one bias: 24 independent slices in one deck at the chip's pair (the pair the trim search would choose from the model's own array run), sigma known to about 15 % (model/blocks.py); the arb bench keeps its whole-slice draw, and its rows' about texts say it holds the bias's chip-to-chip part too | `signoff sim signoff/clivern.toml arb --corner tt --samples 8 --at hold=1` (the four bias lines held by ideal sources in parallel, every device in its place: docs/failures.md F41): the bias's part 0.210 ps of 0.756 ps, about 8 % of the variance | partly open: the bias does not explain the model's smaller sigma (0.66 and 0.73 ps over 24 slices at tt against the arb bench's 0.76 ps over the same 8 samples); the driver stage, the edges' shape and the period were not paired, nor was ss_cold |
| W4 | the model's instances carry a systematic threshold pattern p_k: the cell's delay against the lead at its arbiter (the lead bench's method on the slice at the chip's pair), summed along the array, plus the nominal array run's bow with the rails counted; it prints systematic_inl_lsb and the yields with it (docs/failures.md F42: a sample's own bow is its mismatch, not the pattern) | model at every corner (CI); the pattern against conv's own thresholds at tt, the four near stages (6, 18, 33, 40): within 0.085 LSB (model nominal at tt against `signoff sim signoff/clivern.toml conv --corner tt` at 3ea7133) | partly: checked at tt on four stages, not at ss_cold, and conv prints no other stage's threshold |
| W5 | conv's near cases: stage 40 from decks holding 0 and holding 1 (valid_time's worst case), 18 from a deck holding 0, 6 and 33 holding 1; each near case's code must lie within 1 LSB of T/12 or the bench fails; valid_ns takes every q of every try | conv at every corner (CI); at tt near_40_held1 settled in 2.804 ns, valid_time's worst (`signoff sim signoff/clivern.toml conv --corner tt` at f74e2c3) | done; the side a near case lands on is within the step noise of F15 (near_40_held0 kept its 0 at tt), and near_case_skew stays out of reach (signoff/pending) |
| W6 | the mutex stays (accepted at review W6); the datasheet's section 'Deviation from the specification: the arbiter' sets the TSPC cell's and the mutex's figures side by side, each with its run; arbiter_tspc stays in signoff/pending as waived; the rival sheet stays (xschem/rival/vdl_arb_tspc.sch) | docs/datasheet.md | done |
| W7 | the rails' ladder made sparse within 1 % of every effective resistance (clivern.rails: 1335 resistors in vdl_array where 3972 were written); the two tdc_bias faults rebuild tdc_bias alone (make pex-bias); the model at 24 arbiter slices, not 48 | README, run times, from the clean-clone run | open: out of reach at the locked rows' content (signoff/pending, ci_core_minutes) |
| W8 | doc/ folded into docs/; the layout fault still caught; pictures of the drawn core; conv's stream deck at tt (three conversions of 210 ps at 40 MS/s, project row stream_skew); every deck's rest state holds the arbiter's tail drains where a conversion leaves them (docs/failures.md F43) | `signoff run signoff/clivern_array.toml` (fault head_dummy_bridged, LVS of vdl_array and tdc_core); docs/layout_core.png, docs/layout_bias.png, docs/layout_array.png, docs/layout_stage.png (`make pictures`); `signoff sim signoff/clivern.toml conv --corner tt`: stream_skew 3.773 ps from the operating point, 0.600 ps with F43's rest state | done but for the slopes: the reach rows and the model's bias gains still take the slopes measured at tt (signoff/pending, slopes_per_corner); docs/design_review.rst holds the second review's cases; tdc_inbuf and tdc_bias drawn (DRC 0, LVS match), the core assembled (layout/tdc_core.tcl, DRC 0, LVS match) |
