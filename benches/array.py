"""array bench: the mean LSB of the drawn stage array in the converter's core (clivern_array, row lsb).

tdc_core (tdc_inbuf, tdc_bias, the 42-stage vdl_array) as the trim search's array check runs it
(clivern.trim.array_body), every q loaded by the encoder's first cell (sg13g2_buf_1 on vddd), from 50 ohm
sources with 30 ps edges; tdc_core is whatever the sign-off's netlist gives: under signoff/clivern_array.toml
the drawn core's RC extraction, its rails and bias lines a ladder between the stages (clivern.rails). The stop is
launched 1000 ps after the start, so every arbiter sees D first (the array check of clivern.trim), and

    T_k - T_1 = (ts_k - tp_k) - (ts_1 - tp_1)     (the arbiter's own t_su is alike in each stage and cancels)
    lsb = (T_40 - T_1) / 39

The best trim is found on the array itself: at codes 0, 8 and 15 (both chains at the same code) each run
gives both chains' per-stage delays t1(c) and t2(c) (the mean slope of the tap times over the 40 stages); a
parabola through the three gives every code, the pair whose predicted LSB lies nearest 12 ps is chosen,
and one more run at that pair gives the row's figure. Prints lsb_ps, fs_taps_ps (T_40 - T_1), the pair, the
predicted LSB at it, and array_inl_lsb (the largest |INL| of T_1..T_40 against their end-point line). Four runs of the whole core a corner, the first three side by side.
"""

import numpy as np

from clivern import linearity, spicerun, trim

CODES = (0, 8, 15)
STAGES = trim.STAGES


def taps(pairs, vdd):
    """{(trim_s, trim_p): (ts, tp)}: 50% rising crossings at the 40 stages' start and stop taps (seconds), one
    run a pair, side by side (one ngspice thread each)."""
    jobs = [(f"array_{cs}_{cp}", spicerun.deck("clivern drawn core", trim.array_body(cs, cp, vdd), levels=()),
             f"array_{cs}_{cp}.raw") for cs, cp in pairs]
    spicerun.run_many(jobs, minutes=20)
    found = {}
    for (cs, cp), (name, _, raw_name) in zip(pairs, jobs):
        found[(cs, cp)] = trim.tap_times(spicerun.read_raw(spicerun.environment()[2] / raw_name), vdd)
    return found


def slopes(ts, tp):
    """(t1, t2): the least-squares slope of each chain's tap times over the stages, seconds a stage."""
    stages = np.arange(1, STAGES + 1)
    return float(np.polyfit(stages, ts, 1)[0]), float(np.polyfit(stages, tp, 1)[0])


def main():
    _, vdd, _ = spicerun.corner()
    runs = taps([(code, code) for code in CODES], vdd)
    measured = {code: slopes(*runs[(code, code)]) for code in CODES}
    t1 = np.polyval(np.polyfit(CODES, [measured[c][0] for c in CODES], 2), np.arange(16))
    t2 = np.polyval(np.polyfit(CODES, [measured[c][1] for c in CODES], 2), np.arange(16))
    pair = min(((cs, cp) for cs in range(16) for cp in range(16)), key=lambda p: abs(t1[p[0]] - t2[p[1]] - trim.LSB))
    ts, tp = runs[pair] if pair in runs else taps([pair], vdd)[pair]
    levels = (ts - tp) - (ts[0] - tp[0])
    ps = 1e12
    for code in CODES:
        print(f"t1_code{code}_ps = {measured[code][0] * ps:.4f}")
        print(f"t2_code{code}_ps = {measured[code][1] * ps:.4f}")
    print(f"trim_s = {pair[0]}")
    print(f"trim_p = {pair[1]}")
    print(f"predicted_lsb_ps = {(t1[pair[0]] - t2[pair[1]]) * ps:.4f}")
    print(f"fs_taps_ps = {levels[-1] * ps:.4f}")
    print(f"lsb_ps = {levels[-1] / (STAGES - 1) * ps:.4f}")
    print(f"array_inl_lsb = {abs(linearity.worst_inl(levels)[0]):.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
