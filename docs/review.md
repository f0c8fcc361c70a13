# clivern: the project's review table

One row for each finding of the design review of the plan (R1 to R12), with the run or test that shows it
handled, or 'open' and the part it waits for. The findings themselves are in the design review of the
plan (clivern: design review of the plan, the table of findings); the cases of the second review
of the plan are in doc/design_review.rst. Figures are from schematic simulations: no block is drawn yet. The rows V1 to V9 are the review of the first cut
(clivern: design review of the plan, the section Review of the first cut).

| id | what the plan does about it | run or test that shows it | state |
|---|---|---|---|
| R1 | vdl_arb decides by regeneration: a latching mutex whose decision nodes stop near 0.8 V at a tie, where its cross devices still conduct; conv has three near cases set beside the converter's own thresholds, tried again until within 0.05 ps of their targets | `signoff sim signoff/clivern.toml lsb --corner C` prints resolve_ns (project row arbiter_resolution, 0.5 ns); conv's near_K_skew_ps (project row near_case_skew, 0.1 ps) and valid_ns | resolves within 0.5 ns at every corner, 0.012 ps from threshold: 0.4999 ns at ss_cold, on the edge (clean-clone run at c60b716; F20 for the run before); near cases within 0.1 ps at tt and the fast corners, 0.19 ps at ss_cold (F15, signoff/pending); valid_time 4.25 ns worst (ss_cold) |
| R2 | one sign convention, t_su > 0 when start must lead; the lead L = LSB/2 + t_su is set in tdc_inbuf from the array's first threshold | lsb and conv print tsu_ps and t_1_ps (the first threshold, ideally LSB/2); conv's code_err_lsb at tt | t_su is +3.2 to +6.3 ps over the corners; tdc_inbuf's stop path lags (9.4 fF of MIM); t_1 5.8 ps at tt; conversion_tt 0.50 LSB |
| R3 | coarse start trim (steered shift current), fine stop trim (unit NMOS DAC); the pair chosen over a dense sweep of 0 to 420 ps at tt, never over the test's intervals (V4) | lsb prints trim_s, trim_p and grid_ps (project row trim_grid, 0.2 ps at tt) | grid 0.161 ps at tt in the clean-clone run: met |
| R4 | one reference, one shared vbp diode; reach required at every corner with 3 sigma + 1 ps of the measured ratio sigma | lsb prints reach_max_ps and reach_min_ps (rows trim_reach_high 16.8 ps, trim_reach_low 7.2 ps); bias_mismatch prints the ratio error (row bias_ratio_sigma) | reach met at every corner (19.65 and 6.04 ps at ff_hot); the ratio sigma is 1.26 ps against 0.4 ps (F17, signoff/pending) |
| R5 | cascoded bias: cascoded NMOS DACs and steering DAC, mirrors left single argued on the sheet (F17); iref pin voltage printed | bias_op at every corner (project rows bias_headroom, iref_headroom); conv prints iref_pin_v at tt | met at every corner: 0.056 V least margin (ff_hot), iref headroom 0.73 V least (ss_cold) |
| R6 | budgets at the slow corner too | the model at every corner | open: the model (model/) is not built yet |
| R7 | every mismatch contributor sized: starvers 6.4 and 8.3 um2, switches 0.42 to 2.6 um2, cmim 5.3 um2; the arbiter's race devices 0.26 to 0.46 um2 | the sheets of vdl_cell and vdl_arb carry each device's reason; arb's 30 samples give the arbiter's share (0.83 ps) | the stage's sigma waits for the model |
| R8 | tap times with the stop launched late; the LSB printed both ways at tt | lsb prints lsb_together_ps at tt; F7 showed 500 ps was not late enough for 40 stages: 1000 ps | done |
| R9 | the model takes its parameters from block benches and is compared with the array | model bench | open: the model is not built yet |
| R10 | trim search on a three-stage slice from a near guess, the array checked at the chosen pair; each conversion a deck of its own from the rest state, four at a time | README: the measured time of one conversion and of one conv run, core-minutes by bench | done; the whole run took 213 core-minutes, over the 200 of V6 (F16) |
| R11 | the .noise estimate counts both chains, the bias lines, the arbiter and the buffer | `signoff sim signoff/clivern.toml noise --corner tt` prints each part | estimate only, as the specification says |
| R12 | 6.5 pF and 16 pF of cmim on the bias lines | kick bench (project row bias_kick, 0.4 mV) | met at tt |
| V1 | one vbp diode of three unit instances shared by both chains, the coarse trim a steered current through a kit resistor, unit DACs | bias_mismatch (30 samples at tt, row bias_ratio_sigma); the reach rows from its sigma | open: 1.26 ps against 0.4 ps, inside the trim's reach (F17, signoff/pending) |
| V2 | the arbiter redesigned: a 20-device latching mutex that decides at the input edges, race devices 0.26 to 0.46 um2 | arb, 30 samples at tt (locked row arbiter_offset); 8 samples at ss_cold and ss_hot in the design runs | 0.82 ps at tt (clean-clone run); 1.25 and 1.26 ps at ss_cold and ss_hot (8 samples, design runs: F18); the slow-corner rows with 30 samples are not built yet; not yet on an extracted stage; a TSPC of the same size missed (F19) |
| V3 | conv's end-point line and near cases from the converter's own thresholds, T_k = T - (skew_k - t_su) from the conversions' pin skews; a row on the near cases' distance | conv at every corner (rows conversion_corners, near_case_skew) | conversion_corners met at every corner (0.585 LSB worst, ss_hot); near cases 0.19 ps at ss_cold (F15, signoff/pending); the slice bench of the stop cell's delay against the lead, and its row, are not built yet |
| V4 | the pair chosen over a dense sweep of 0 to 420 ps at tt (0.25 ps steps), the LSB nearest 12 ps elsewhere | lsb and conv print the pair | done |
| V5 | cascodes on every DAC, mirrors left single argued on the sheet | bias_op at every corner | met (0.056 V least margin); the crossings are not run yet |
| V6 | 20-device arbiter, single conversions (no falling half), bisection from a near guess, the power deck at tt only, KLU in conv's decks | README, core-minutes by bench | 29.2 minutes on 8 cores, 213 core-minutes in the clean-clone run at c60b716: over 200 (signoff/pending, ci_core_minutes) |
| V7 | open: the stage is not drawn yet | lsb, arb, conv on the extracted stage | open (signoff/pending, layout_vdl_array) |
| V8 | the kick bench loads the array's 42 real stages; unit DAC instances; the tdc_bias sheet notes rewritten from the netlist | kick at tt (0.396 mV); trim_grid row | done |
| V9 | the model's noise term | noise at tt | open: waits for the model |
