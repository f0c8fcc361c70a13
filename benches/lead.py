"""lead bench: each cell's delay against the lead at its arbiter (project row cell_lead_shift; review V3).

In a conversion the stop edge catches the start edge near the deciding stage, so the cells there run with
the other chain's edge close by, where the array check (stop 1000 ps late) sees it far away. Whatever
couples the chains there (the arbiter's pin loads, which depend on which pin rose first, and the shared
bias lines and supply) moves the converter's thresholds from the tap-based ones.

On the three-stage slice (clivern.slice) at the mid trim code, one deck converts once at each lead L in
LEADS, then once with the stop 1000 ps late (the array check's condition, the reference). The lead is the
pin skew at the stage under test, L = tp_2 - ts_2 (positive: the start edge leads). For each conversion:

    t1(L) = ts_2 - ts_1     the start cell of stage 2, which drives the arbiter's D pin
    t2(L) = tp_2 - tp_1     the stop cell of stage 2, which drives the arbiter's CLK pin

Prints each conversion's lead, t1 and t2 less their reference values (dt1_N, dt2_N, ps), and:
    lead_shift_ps       the largest |dt1| or |dt2| over the leads from 0 to +200 ps: the stages below a
                        decision, whose delays set that decision's threshold (a negative lead is a stage
                        above the decision, which sets no threshold)
    lead_shift_neg_ps   the same over the negative leads, printed only
    threshold_shift_ps  sum over m = 0, 1, ... of (dt1 - dt2) at the lead m * 12 ps + TSU up to 200 ps: how far
                        a threshold high in the array lies from its tap-based value (stop 1000 ps late) for
                        this cause alone; the end-point line takes most of it up, as it moves every
                        threshold above the eighth alike
"""

import numpy as np

from clivern import slice as slice_, spicerun

MID = 8
# The project's charge tolerance (ngspice's default, 1e-14 C) moves edge times by about 0.3 ps from deck to
# deck and conversion to conversion, as large as the effect looked for; 1e-15 C brings that under 0.05 ps
# (docs/failures.md F21). This deck is short, so it pays the 1.6 times longer run.
TIGHT = "\n.options chgtol=1e-15\n"
LEADS = np.array([-50, -25, -12, -6, -3, 0, 3, 6, 12, 25, 50, 100, 200]) * 1e-12


def main():
    _, vdd, _ = spicerun.corner()
    t1_far, t2_far, flip = slice_.stage_delays(MID, MID, vdd)
    # flip is the launch that puts the pin skew at slice_.TSU; the skew follows the launch one for one
    delays = [flip + (lead - slice_.TSU) for lead in LEADS] + [slice_.TAPS]
    name = "lead"
    body = slice_.body(MID, MID, vdd, delays) + TIGHT
    spicerun.run(name, spicerun.deck("clivern slice: cell delay against the lead", body, levels=()),
                 raw=name + ".raw")
    raw = spicerun.read_raw(spicerun.environment()[2] / (name + ".raw"))
    t, half = raw["time"], vdd / 2
    rows = []
    for n in range(len(delays)):
        begin = n * slice_.PERIOD
        edge = {node: slice_.rising(t, raw[f"v({node})"], half, begin) for node in ("s1", "s2", "p1", "p2")}
        rows.append((edge["p2"] - edge["s2"], edge["s2"] - edge["s1"], edge["p2"] - edge["p1"]))
    _, t1_ref, t2_ref = rows[-1]
    ps = 1e12
    leads = np.array([row[0] for row in rows[:-1]])
    dt1 = np.array([row[1] for row in rows[:-1]]) - t1_ref
    dt2 = np.array([row[2] for row in rows[:-1]]) - t2_ref
    for number, lead in enumerate(leads):
        print(f"lead_{number}_ps = {lead * ps:.3f}")
        print(f"dt1_{number}_ps = {dt1[number] * ps:.4f}")
        print(f"dt2_{number}_ps = {dt2[number] * ps:.4f}")
    below = leads >= 0
    shift = np.concatenate([np.abs(dt1), np.abs(dt2)])
    steps = np.arange(slice_.TSU, leads[-1], 12e-12)
    print(f"t1_ref_ps = {t1_ref * ps:.4f}")
    print(f"t2_ref_ps = {t2_ref * ps:.4f}")
    print(f"t1_taps_deck_ps = {t1_far * ps:.4f}")
    print(f"t2_taps_deck_ps = {t2_far * ps:.4f}")
    print(f"lead_shift_ps = {np.max(shift[np.concatenate([below, below])]) * ps:.4f}")
    print(f"lead_shift_neg_ps = {np.max(shift[np.concatenate([~below, ~below])]) * ps:.4f}")
    print(f"threshold_shift_ps = {np.sum(np.interp(steps, leads, dt1 - dt2)) * ps:.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
