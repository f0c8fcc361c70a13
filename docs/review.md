# clivern: the project's review table

One row for each finding of the design review of the plan (R1 to R12), with the run or test that shows it
handled, or 'open' and the part it waits for. The findings themselves are in the design review of the
plan (clivern: design review of the plan, the table of findings); the cases of the second review
of the plan are in doc/design_review.rst. Figures are from schematic simulations: no block is drawn yet.

| id | what the plan does about it | run or test that shows it | state |
|---|---|---|---|
| R1 | vdl_arb's decision node has a regenerative latch engaged after the race; conv has three intervals set 0.01 ps beside thresholds the array check predicts | `signoff sim signoff/clivern.toml lsb --corner C` prints resolve_ns (project row arbiter_resolution, 0.5 ns); conv's near_K_code and valid_ns | resolves at every corner (1.36 ns worst, ss_cold); the 0.5 ns budget is missed at tt and the slow corners (F5, signoff/pending); valid_time, the locked row, is 4.32 ns worst (ss_cold) in the clean-clone CI run |
| R2 | one sign convention, t_su > 0 when start must lead; the lead L = LSB/2 + t_su is set in tdc_inbuf from the slice's t_su | lsb and conv print tsu_ps and t_1_ps (the first threshold, ideally LSB/2); conv's code_err_lsb at tt | t_su is negative (-37 ps at tt, -63 ps at ss_hot): tdc_inbuf makes the start path lag; conversion_tt 0.79 LSB; the slow corners' thresholds move in a conversion (F13, signoff/pending) |
| R3 | coarse start trim, fine stop trim; at tt the pair is chosen by the predicted worst code error from the array's own thresholds | lsb prints trim_s, trim_p and grid_ps | the grid came out 0.13 and 0.22 ps in two runs against 0.2 ps (uneven fine steps): open in signoff/pending (trim_grid) |
| R4 | one reference for both chains; reach required at every corner with 3 sigma + 1 ps | lsb prints reach_max_ps and reach_min_ps (project rows trim_reach_high, trim_reach_low) | reach met at every corner in the bias design runs; the vbp diodes' mismatch is over the 0.5% ratio budget (F8): open, waits for the bias's third round and the model |
| R5 | wide-swing NMOS mirrors with long L (no cascode fits: F2); iref pin voltage printed | bias_op at every corner (project rows bias_headroom, iref_headroom); conv prints iref_pin_v | met at every corner run |
| R6 | budgets at the slow corner too | the model at every corner | open: the model (model/) is not built yet |
| R7 | every mismatch contributor sized: starvers 6.4 and 8.3 um2, switches 0.42 to 2.6 um2, cmim 5.3 um2 | the sheets of vdl_cell and vdl_arb carry each device's reason; arb's 30 samples give the arbiter's share | the stage's sigma waits for the model |
| R8 | tap times with the stop launched late; the LSB printed both ways at tt | lsb prints lsb_together_ps at tt; F7 showed 500 ps was not late enough for 40 stages: 1000 ps | done |
| R9 | the model takes its parameters from block benches and is compared with the array | model bench | open: the model is not built yet |
| R10 | trim search on a three-stage slice, the array checked at the chosen pair and re-chosen from its thresholds; conversions in four decks side by side | README: the measured time of one array transient and of one conv run | done; CI time in README |
| R11 | the .noise estimate counts both chains, the bias lines, the arbiter and the buffer | `signoff sim signoff/clivern.toml noise --corner tt` prints each part | estimate only, as the specification says |
| R12 | 6.5 pF and 16 pF of cmim on the bias lines | kick bench (project row bias_kick, 0.4 mV) | met at tt |
