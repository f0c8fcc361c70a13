"""arb bench: one arbiter's threshold in one mismatch sample (rows arbiter_offset, arbiter_hysteresis_mismatch).

A three-stage slice (driver stage, stage under test, load stage) at the mid trim code, which does not act
on the arbiters. The stop launch is bisected to 0.1 ps twice side by side, from a near guess: the
threshold after a previous 0 and after a previous 1 (the arbiter hysteresis case of the plan's second
review). Prints, for the stage under test:
    offset_ps      mean of the two thresholds, as the pin skew tp - ts at which q turns to 1 (t_su)
    hyst_ps        |threshold after a 1 - threshold after a 0|
    resolve_ns     settle time of q (CLK 50% to within 10% of a rail) at threshold +- 0.05 ps, the worse side
                   (the architecture's arb bench; the row arbiter_resolution is the lsb bench's, at +- 0.012 ps)
The sign-off's samples give each run its own mismatch draw; the rows take the sigma of offset_ps (at tt and
at ss_cold) and every sample's hyst_ps. Each sample redraws the whole slice, so that sigma is one arbiter's
threshold from chip to chip: the arbiter-to-arbiter part that DNL sees (the model's sigma_arb_ps, one chip on
one bias) and the part that moves a chip's 40 arbiters alike, the bias's mismatch (0.31 ps at tt, paired
over 8 samples with the four lines held at their nominal values: review W3). The driver stage's and the
input buffer's mismatch move it by 0.03 ps; the trim pair, the period and the edges' shape shift every
sample alike (8/8 to 10/7: -0.57 ps), and at 13/15 (both chains faster) the spread is about 14% narrower.
A bracket of 0.1 ps puts each threshold within 0.05 ps, under a twentieth of the offset budget (1.3 ps), in 8
slice runs where 0.012 ps took 11.
"""

from clivern import slice as slice_, spicerun

MID = 8
TOLERANCE = 0.1e-12    # the bisection's last bracket


def main():
    _, vdd, _ = spicerun.corner()
    guess = slice_.stage_delays(MID, MID, vdd)[2]
    found = slice_.thresholds(MID, MID, vdd, guess=guess, tolerance=TOLERANCE)
    print(f"offset_ps = {(found['after0'] + found['after1']) / 2 * 1e12:.4f}")
    print(f"tsu_after0_ps = {found['after0'] * 1e12:.4f}")
    print(f"tsu_after1_ps = {found['after1'] * 1e12:.4f}")
    print(f"hyst_ps = {abs(found['after1'] - found['after0']) * 1e12:.4f}")
    print(f"resolve_ns = {max(found['resolve0'], found['resolve1']) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
