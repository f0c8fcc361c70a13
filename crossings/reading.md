## Reading of the misses

This section is crossings/reading.md, which report.py copies in unchanged: it was written from the
tables above (the run of `make crossings` at commit 56c5f14, the arbiter with its 5.25 um tails and its
restoring cross P) and from the one more run named below by its command, and it does not change when the
runs do, so check it after a new run. The kick bench loads tdc_bias with the array of the drawn stage's
extraction; every other bench here is on schematics. No block was changed for these runs: the
specification asks that a block that misses a row at a crossing be mended and the case kept as a row, or
listed (specification, The sign-off check); both misses below are listed in signoff/pending
(crossing_trim_reach, crossing_bias_kick).

1. **vdl_cell through tdc_bias: the LSB before trim, and the trim's reach, where passives cross the
   transistors** (cell bench: five cells a chain on the schematic, each tap loaded by a 1 um inverter in
   place of the arbiter).
   - ff_pass_wcs: t1 - t2 at mid trim is 17.86 ps (budget 8 to 17 ps); the trim's lowest setting
     (trim_s 15, trim_p 0) gives 8.49 ps against the reach bar of 7.2 ps (12 ps - 3 sigma_bias - 1 ps).
   - ss_pass_bcs: 7.64 ps at mid trim; the trim's highest setting (trim_s 0, trim_p 15) gives 15.12 ps
     against 16.8 ps.
   - 12 ps itself is still within the trim's reach at both; the margin that the plan keeps for the bias's
     mismatch (3 sigma of 1.26 ps, the project's bias_ratio_sigma figure at tt) is not.
   - Likely cause, read from bias_op's operating points: the start chain's PMOS starvers see the stop
     chain's vbp shifted by the steered current through RSHIFT (rppd, 77.6 kOhm at typical):
     vbp_s = vbp_p + I_shift * R_SHIFT. The resistor follows the res corner; the steered current follows
     the transistors. shift_mv at trim 0/0 is 176.4 at tt, 198.2 at ff_pass_wcs (+12%) and 155.5 at
     ss_pass_bcs (-12%). The larger shift slows the start chain alone: at ff_pass_wcs t1 stays at 66.6 ps
     (67.7 at tt) while the fast stop chain drops to 48.8 ps (56.5 at tt). In the plan's corners the
     resistor's corner goes with the transistors' (ss with wcs, ff with bcs) and the two pulls oppose each
     other (ss_hv_cold gives 10.30 ps and ff_lv_hot 9.65 ps here). Crossed, the two pulls add.

2. **tdc_bias with the drawn array: the bias-line kick** (kick bench; the project's row bias_kick is
   planned at tt alone, 0.297 mV in CI, and was run here anyway).
   - Met at five crossings (0.267 to 0.380 mV; 0.297 mV at tt); missed at ss_hv_cold by 0.024 mV
     (0.424 mV on vbn_p). The schematic's run before the drawing missed at three crossings (0.480 mV at
     ss_hv_cold, 0.422 at sf_tt, 0.570 at ff_pass_wcs): the drawn stage shields its bias lines from the
     chains (0.144 fF a stage, docs/failures.md F23).
   - One more run at CI's ff_hot: `signoff sim crossings/clivern_crossings.toml kick --corner ff_lv_hot
     -j 2 --at vdd=1.32 --out build/crossings_diag/kick_ff_lv_hot_1p32` (ff, 1.32 V, 85 C, bcs): 0.479 mV
     on vbp_s (0.675 mV on the schematic before the drawing). So the budget is still missed at one of CI's
     own corners, where CI does not run it.
   - Likely cause, read from the operating points: no bias line has a low-impedance driver at the edges'
     speed. vbp_s is fed through RSHIFT (77.6 kOhm), and vbn_s and vbn_p through diode-connected devices
     at about 20 uA, so over the 5 ns an edge takes to run down the chains a line's excursion is close to
     the charge that the starving devices couple into it, divided by its cmim. That charge grows with the
     swing (the supply) and is largest with fast devices. These runs do not separate the coupled charge
     from the line's capacitance.

3. **Met, but near the bar:** bias_headroom at ff_lv_hot is 0.0563 V, 6 mV above 0.05 V, at every trim
   setting. It is on MR, the iref diode (48u/16u), whose Vds - Vdsat shrinks with its threshold (fast,
   hot). CI's ff_hot gave about the same figure (0.056 V).

4. **Works at every crossing:** tdc_inbuf (power at most 0.0131 mW against 0.02; the lead moves from 4.71
   to 5.29 ps against 4.92 ps at tt, and no row holds it); vdl_arb on the sheet (every decision and hold at
   20 ps of skew either way, after either previous bit; settle time at most 0.149 ns); both chains return
   low within 0.77 ns; t1 and t2 at mid trim within their budgets (t1 reaches 79.5 ps at ss_hv_cold). The
   kick bench ran at every crossing here; its operating point is not sure to converge: it failed at
   ff_lv_hot in the schematic's run before the drawing (then the .nodeset lines were added) and at
   ff_pass_wcs in a run of this target at 669ddac ('trouble with node iref'), the same deck as here but
   for the arbiter's narrower tails. A bench that started from the bias's own operating point, as the
   command benches do (docs/failures.md F11), would not depend on it; not done.

Not run here: the encoder (logic, with no transistor corner); the arbiter's near-balanced resolution
(0.012 ps), the trim search on the lsb bench's slice and the whole conversion. Those are CI's benches,
not the blocks' shortest.
