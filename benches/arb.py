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
one bias) and the part that moves a chip's 40 arbiters alike, such as the bias's mismatch. With --at hold=1
(review W3) each run also bisects the same draw again with the four bias lines held by ideal sources at their
nominal values (HELD) and prints
    offset_held_ps the threshold so held
    offset_bias_ps offset_ps - offset_held_ps, the bias's part of this sample's offset
At tt over 8 samples the bias's part has a sigma of 0.21 ps, and the held offsets 0.753 ps against 0.756 ps
free (docs/failures.md F41): the bias does not explain why the model's sigma_arb_ps is lower.
A bracket of 0.1 ps puts each threshold within 0.05 ps, under a twentieth of the offset budget (1.3 ps). At tt and
ss_cold, the corners where the rows take samples, the first bracket is +-3 ps about that corner's mean threshold
(CENTRE): 6 slice runs, where +-8 ps about tt's took 8 (docs/failures.md F49); a sample whose flip lies outside it
is bisected again over +-8 ps, then wider (slice.thresholds' spans), so a far draw costs time, never its figure.
"""

import os

from clivern import slice as slice_, spicerun

MID = 8
TOLERANCE = 0.1e-12    # the bisection's last bracket
LINES = ("vbn_s", "vbp_s", "vbn_p", "vbp_p")
# The four lines at trim 8/8 in the nominal run at tt (slice_.bias_point, printed as held_*_v by
# `signoff sim signoff/clivern.toml arb --corner tt --at hold=1`): the values that a held sample run forces
HELD = {"tt": {"vbn_s": 0.710714, "vbp_s": 0.563959, "vbn_p": 0.699768, "vbp_p": 0.434854}}
HELD_SPANS = (1e-12, 8e-12, 64e-12)   # the held bisection starts about the free one's threshold
# The mean of the 60 thresholds (30 samples, after a 0 and after a 1) at tt and at ss_cold in the clean-clone run at
# 9017b05 (3.04 to 5.26 ps at tt, 5.15 to 8.84 ps at ss_cold): the first bracket's middle, nothing more
CENTRE = {"tt": 4.0e-12, "ss_cold": 6.9e-12}
SPANS = (3e-12, 8e-12, 64e-12, 256e-12)   # +-3 ps about CENTRE first, then as slice.thresholds widens


def held_lines(vdd, lines):
    """Deck lines that hold the four bias lines by ideal sources in parallel, written after every device so that
    each device keeps its place in the sample's draw (review W3: removing the bias would move every later draw)."""
    return "\n".join(["* the bias lines held (arb --at hold=1, review W3)"]
                      + [f"vhold_{line} {line} 0 {lines[line]:.9g}" for line in LINES])


def main():
    name, vdd, _ = spicerun.corner()
    guess = slice_.stage_delays(MID, MID, vdd)[2]        # the launch for the pin skew slice_.TSU
    if name in CENTRE:
        found = slice_.thresholds(MID, MID, vdd, guess=guess + CENTRE[name] - slice_.TSU, tolerance=TOLERANCE,
                                  spans=SPANS)
    else:
        found = slice_.thresholds(MID, MID, vdd, guess=guess, tolerance=TOLERANCE)
    offset = (found['after0'] + found['after1']) / 2
    print(f"offset_ps = {offset * 1e12:.4f}")
    print(f"tsu_after0_ps = {found['after0'] * 1e12:.4f}")
    print(f"tsu_after1_ps = {found['after1'] * 1e12:.4f}")
    print(f"hyst_ps = {abs(found['after1'] - found['after0']) * 1e12:.4f}")
    print(f"resolve_ns = {max(found['resolve0'], found['resolve1']) * 1e9:.4f}")
    if float(os.environ.get("SIGNOFF_HOLD", "0") or 0):
        held(name, vdd, offset)
    return 0


def held(name, vdd, offset):
    """The same threshold on the same draw with the bias lines held at their nominal values (review W3):
    offset_held_ps, and offset_bias_ps = offset_ps - offset_held_ps, the part of this sample's offset that the
    bias's mismatch makes (in the nominal run, where nothing is drawn, both lines' sources hold the bias's own
    values: offset_bias_ps is then the bench's own error)."""
    if os.environ.get("SIGNOFF_SEED", "").strip():
        lines = HELD.get(name)
        if not lines:
            raise spicerun.SimulationError(f"no held bias lines for corner {name}: run the nominal arb --at hold=1 there first")
    else:
        lines = {line: value for line, value in slice_.bias_point(MID, MID, vdd).items() if line in LINES}
    for line in LINES:
        print(f"held_{line}_v = {lines[line]:.6f}")
    options = held_lines(vdd, lines)
    flip = slice_.stage_delays(MID, MID, vdd, options=options, tag="held_")[2]
    found = slice_.thresholds(MID, MID, vdd, guess=flip - slice_.TSU + offset, tolerance=TOLERANCE,
                              spans=HELD_SPANS, options=options, tag="held_")
    offset_held = (found['after0'] + found['after1']) / 2
    print(f"offset_held_ps = {offset_held * 1e12:.4f}")
    print(f"offset_bias_ps = {(offset - offset_held) * 1e12:.4f}")


if __name__ == "__main__":
    spicerun.bench_main(main)
