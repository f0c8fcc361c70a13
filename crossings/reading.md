## Reading of the misses

This section is crossings/reading.md, which report.py copies in unchanged: it was written from the
tables above and from four more runs of the same configuration, each named below by its command, and
it does not change when the runs do, so check it after a new run. Every figure is from the schematic.
No block was changed: the specification asks that a block that misses a row at a crossing be mended
and the case kept as a row, or listed (specification, The sign-off check); that is the integrator's.

1. **vdl_cell through tdc_bias: the LSB before trim, and the trim's reach, where passives cross the
   transistors** (cell bench).
   - ff_pass_wcs: t1 - t2 at mid trim is 18.84 ps (budget 8 to 17 ps); the trim's lowest setting
     (trim_s 15, trim_p 0) gives 8.96 ps against the reach bar of 7.2 ps (12 ps - 3 sigma_bias - 1 ps).
   - ss_pass_bcs: 7.98 ps at mid trim; the trim's highest setting (trim_s 0, trim_p 15) gives 15.84 ps
     against 16.8 ps.
   - 12 ps itself is still within the trim's reach at both, on the nominal schematic; the margin that
     the plan keeps for the bias's mismatch (3 sigma of 1.26 ps, the project's bias_ratio_sigma figure
     at tt) is not.
   - Likely cause, read from bias_op's operating points: the start chain's PMOS starvers see the stop
     chain's vbp shifted by the steered current through RSHIFT (rppd, 77.6 kOhm at typical):
     vbp_s = vbp_p + I_shift * R_SHIFT. The resistor follows the res corner; the steered current
     follows the transistors. shift_mv at trim 0/0 is 176.4 at tt, 198.2 at ff_pass_wcs (+12%) and
     155.5 at ss_pass_bcs (-12%). The larger shift slows the start chain alone: at ff_pass_wcs t1 stays
     at 69.8 ps (70.7 at tt) while the fast stop chain drops to 51.0 ps (58.9 at tt); at ss_pass_bcs
     the smaller shift leaves t1 at 76.6 ps against t2 at 68.6 ps. In the plan's corners the resistor's
     corner goes with the transistors' (ss with wcs, ff with bcs) and the two pulls oppose each other
     (ss_hv_cold gives 10.93 ps and ff_lv_hot 10.07 ps here). Crossed, the two pulls add.

2. **tdc_bias with the array: the bias-line kick** (kick bench; the project's row bias_kick is planned
   at tt alone, and was run here anyway).
   - Missed at ss_hv_cold (0.480 mV, on vbn_p), sf_tt (0.422 mV, vbp_s) and ff_pass_wcs (0.570 mV,
     vbp_s). Met at fs_tt (0.379 mV) and ss_pass_bcs (0.337 mV); tt gives 0.396 mV against 0.4 mV.
   - Three more runs split the supply, the transistors and the passives (same configuration, schematic):
     - `signoff sim crossings/clivern_crossings.toml kick --corner ss_hv_cold -j 2 --at vdd=1.08
       --out build/crossings_diag/kick_ss_hv_cold_1p08` (ss, 1.08 V, -40 C, wcs: CI's ss_cold): 0.290 mV.
       At ss and -40 C the kick grows 1.66 times from 1.08 V to 1.32 V.
     - `signoff sim crossings/clivern_crossings.toml kick --corner ff_lv_hot -j 2 --at vdd=1.2 --at temp=27
       --out build/crossings_diag/kick_ff_lv_hot_1p2_27` (ff, 1.2 V, 27 C, bcs): 0.518 mV on vbp_s,
       against 0.570 mV with wcs passives (ff_pass_wcs). The fast transistors make most of the miss and
       the passives about a tenth of it.
     - `signoff sim crossings/clivern_crossings.toml kick --corner ff_lv_hot -j 2 --at vdd=1.32
       --out build/crossings_diag/kick_ff_lv_hot_1p32` (ff, 1.32 V, 85 C, bcs: CI's ff_hot): 0.675 mV
       on vbp_s. So the budget is missed at one of CI's own corners as well, where CI does not run it.
   - Likely cause, read from the operating points: no bias line has a low-impedance driver at the
     edges' speed. vbp_s is fed through RSHIFT (77.6 kOhm), and vbn_s and vbn_p through diode-connected
     8.5u/21u devices at about 20 uA. So over the 5 ns that an edge takes to run down the chains, a
     line's excursion is close to the charge that the starving devices couple into it, divided by its
     cmim. That charge grows with the swing (the supply), and it is largest with fast PMOS, whose
     starvers sit at a lower overdrive (vdda - vbp_s at trim 8/8 is 0.52 V at ff_pass_wcs and 0.63 V at
     tt, from kick's own vbp_s_0). These runs do not separate the coupled charge from the line's
     capacitance.

3. **The kick bench did not run at ff_lv_hot.** Its operating point failed ("Error: Transient op failed,
   timestep too small"; ngspice named node iref at the initial time point) after gmin stepping and
   source stepping had both failed. The same deck converged at ff, 1.08 V, 80 C
   (`signoff sim crossings/clivern_crossings.toml kick --corner ff_lv_hot -j 2 --at temp=80 --out
   build/crossings_diag/kick_ff_lv_hot_80C`: 0.381 mV, met) and at ff, 1.32 V, 85 C (above). The bias
   alone converges at this crossing (bias_op). Likely cause: kick.sp starts the whole array with no
   .nodeset. The command benches that load the array start it from one stage's operating point,
   because 42 bistable keepers and their floating clocked nodes give the Newton iteration no unique
   solution (Design failures, F11). This is a mend to the bench, not to a block.

4. **Met, but near the bar:** bias_headroom at ff_lv_hot is 0.0563 V, 6 mV above 0.05 V, at every trim
   setting. It is on MR, the iref diode (48u/16u), whose Vds - Vdsat shrinks with its threshold (fast,
   hot). CI's ff_hot gave about the same figure (0.056 V in the README's table of results).

5. **Works at every crossing:** tdc_inbuf (power at most 0.0131 mW against 0.02; the lead moves from 4.71
   to 5.29 ps against 4.92 ps at tt, and no row holds it); vdl_arb (every decision and hold at 20 ps of
   skew either way, after either previous bit; resolution at most 0.201 ns); both chains return low
   within 0.80 ns; t1 and t2 at mid trim stay within 1.45 times the tt budget (t1 reaches 83.5 ps at
   ss_hv_cold).

Not run here: the encoder (logic, with no transistor corner); the arbiter's near-balanced resolution
(0.01 ps), the trim search on the lsb bench's slice and the whole conversion. Those are CI's benches,
not the blocks' shortest.
