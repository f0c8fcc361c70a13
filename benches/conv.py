"""conv bench: the whole converter converting (rows conversion_tt, conversion_corners, valid_time, power).

At the sign-off's corner: the trim search and array check (clivern.trim), then the whole circuit, clivern
(tdc_core as transistors, each q into the kit's sg13g2_buf_1, the encoder RTL in d_cosim), from 50 ohm
sources with 30 ps edges at 40 MS/s: start rises at 1 ns of each 25 ns period, stop T later, both fall
at 13.5 ns, when clk rises and the encoder registers the code; rst_n is released at 5 ns. The 25
intervals spread evenly from 0 to 420 ps, then three intervals set 0.01 ps beside thresholds that the
array check predicts (R1; how near they land is printed as near_K_skew_ps, pin skew less t_su), run
as four decks side by side (one ngspice thread each), each from an operating point whose arbiters all
hold one defined state (clivern.trim.nodesets).
Prints:
    code_err_lsb   worst |code - T / 12 ps| over the 25 intervals
    fit_err_lsb    worst |code - ((T - T_1) / LSB_c + 1/2)| against the corner's own end-point line
                   (T_1, LSB_c from the array check), over the 25 intervals within full scale
    valid_ns       stop edge at its pin (50%) to the last q within 10% of its rail, worst conversion;
                   a q that never settles fails the bench
    power_mw       mean vdda power (buffer, bias with iref, chains, arbiters) over each deck's periods
                   after its first, averaged over the decks
    iref_pin_v, iref_headroom_v   the iref pin's voltage, and vdda less it
and each conversion's T and code. Figures are the schematic's (no cell is drawn yet).
"""

import numpy as np

from clivern import slice as slice_, spicerun, trim

PERIOD = 25e-9
FIRST = 1e-9           # start's rising edge within each period
HIGH = 12.5e-9         # start and stop high this long; clk rises as they fall
EDGE = 30e-12
NEAR = ((6, -0.01e-12), (18, 0.01e-12), (33, -0.01e-12))   # (stage k, offset from T_k)
VVP = "build/rtl/tdc_enc_cosim.vvp"
GROUPS = 4             # decks run side by side, one ngspice thread each
RELEASE = 5e-9         # rst_n rises here, before the first clk edge: every conversion of a deck is read


def body(pair, vdd, intervals, model, nodesets):
    starts = [n * PERIOD + FIRST for n in range(len(intervals))]
    falls = [t + HIGH for t in starts]
    stops = [t + interval for t, interval in zip(starts, intervals)]
    end = len(intervals) * PERIOD
    saved = " ".join([f"v(xtop.q{k})" for k in range(1, trim.STAGES + 1)]
                     + [f"v(code{bit})" for bit in range(6)] + ["v(start)", "v(stop)", "v(iref)"]
                     + [f"v(xtop.xcore.xarray.s{k}) v(xtop.xcore.xarray.p{k})" for k, _ in NEAR])
    qs = " ".join(f"q{k}" for k in range(trim.STAGES, 0, -1))
    return f"""
.model tdc_enc_rtl d_cosim simulation="ivlng" sim_args=["{model}"] delay=1p
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
iiref vdda iref dc 10u
{spicerun.trim_sources(*pair, vdd)}
vstart start_src 0 pwl({spicerun.pwl_edges(starts, falls, vdd, EDGE)})
rstart start_src start 50
vstop stop_src 0 pwl({spicerun.pwl_edges(stops, falls, vdd, EDGE)})
rstop stop_src stop 50
vclk clk_src 0 pwl({spicerun.pwl_edges(falls, [t + HIGH for t in falls], vdd, EDGE)})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {vdd})
rrst rst_src rst_n 50
xtop start stop iref {spicerun.trim_pins()} clk rst_n code5 code4 code3 code2 code1 code0 vdda vddd 0 clivern
{nodesets}
.save {saved} i(vvdda)
.tran 200p {end * 1e9:.6g}n
"""


def settle_time(t, v, begin, end, vdd):
    """Last time within [begin, end] that v is more than 10% of the supply from the rail it ends at."""
    window = (t >= begin) & (t <= end)
    final = v[window][-1]
    if 0.1 * vdd < final < 0.9 * vdd:
        return None
    outside = np.abs(v[window] - (vdd if final > vdd / 2 else 0.0)) > 0.1 * vdd
    return t[window][np.nonzero(outside)[0][-1] + 1] if outside.any() else begin


def groups(intervals, count=GROUPS):
    """The conversions split into decks run side by side."""
    size = -(-len(intervals) // count)
    return [intervals[at:at + size] for at in range(0, len(intervals), size)]


def mean(t, v, begin, end):
    """Time average of v over [begin, end] (trapezoids on the simulator's own points)."""
    keep = (t >= begin) & (t <= end)
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def read_conversions(raw, intervals, vdd):
    """[(T, code, worst q settle after the stop pin's 50% crossing, n)] of each conversion of one deck."""
    t, found = raw["time"], []
    for n, interval in enumerate(intervals):
        begin = n * PERIOD + FIRST
        read = begin + HIGH + 6e-9
        bits = [float(np.interp(read, t, raw[f"v(code{bit})"])) for bit in range(6)]
        if any(0.1 * vdd < level < 0.9 * vdd for level in bits):
            raise spicerun.SimulationError(f"conversion at T = {interval * 1e12:.3f} ps: a code bit is mid-rail at {read * 1e9:.4g} ns")
        stop = slice_.rising(t, raw["v(stop)"], vdd / 2, begin - 1e-9)
        settle = []
        for k in range(1, trim.STAGES + 1):
            done = settle_time(t, raw[f"v(xtop.q{k})"], stop, begin + HIGH - 0.05e-9, vdd)
            if done is None:
                raise spicerun.SimulationError(f"conversion at T = {interval * 1e12:.3f} ps: q{k} never settled")
            settle.append(done - stop)
        found.append((interval, sum(1 << bit for bit, level in enumerate(bits) if level > vdd / 2), max(settle), n))
    return found


def main():
    name, vdd, _ = spicerun.corner()
    folder = spicerun.environment()[2]
    found = trim.calibrate(vdd, typical=name == "tt")
    levels = found["thresholds"]
    wanted = list(trim.INTERVALS) + [levels[k - 1] + offset for k, offset in NEAR]
    # ngspice lowers the case of sim_args, so the compiled encoder is linked into the run folder.
    model = folder / "tdc_enc_cosim.vvp"
    model.unlink(missing_ok=True)
    model.symlink_to(spicerun.ROOT / VVP)
    decks = groups(wanted)
    start = trim.nodesets(*found["pair"], vdd, "xtop.xcore")   # one operating point serves every deck
    jobs = []
    for number, group in enumerate(decks):
        intervals = list(group)
        jobs.append((f"conv_{number}", spicerun.deck(f"clivern whole circuit, 40 MS/s, deck {number}",
                                                     body(found["pair"], vdd, intervals, "./" + model.name, start),
                                                     levels=("clivern.spice",)), f"conv_{number}.raw"))
    spicerun.run_many(jobs, minutes=100)
    results, power, iref = [], [], []
    for (deck, _, raw), group in zip(jobs, decks):
        data = spicerun.read_raw(folder / raw)
        for interval, code, settle, n in read_conversions(data, list(group), vdd):
            results.append((interval, code, settle, deck, n, data))
        # whole periods after the first, whose start is the operating point's
        span = (PERIOD, len(group) * PERIOD)
        power.append(-vdd * mean(data["time"], data["i(vvdda)"], *span) * 1e3)
        iref.append(mean(data["time"], data["v(iref)"], *span))
    for number, (interval, code, settle, *_) in enumerate(results):
        print(f"conversion_{number}_t_ps = {interval * 1e12:.4f}")
        print(f"conversion_{number}_code = {code}")
    main_results = results[:len(trim.INTERVALS)]
    codes_25 = np.array([code for _, code, *_ in main_results])
    t_25 = np.array([interval for interval, *_ in main_results])
    lsb_c = found["lsb"]
    line = (t_25 - levels[0]) / lsb_c + 0.5
    inside = t_25 <= levels[-1] + lsb_c / 2
    for (k, _), (interval, code, settle, deck, n, data) in zip(NEAR, results[len(trim.INTERVALS):]):
        begin = n * PERIOD + FIRST
        ts = slice_.rising(data["time"], data[f"v(xtop.xcore.xarray.s{k})"], vdd / 2, begin)
        tp = slice_.rising(data["time"], data[f"v(xtop.xcore.xarray.p{k})"], vdd / 2, begin)
        print(f"near_{k}_skew_ps = {(tp - ts - found['tsu']) * 1e12:.4f}")
        print(f"near_{k}_code = {code}")
    print(f"array_lsb_ps = {lsb_c * 1e12:.4f}")
    print(f"tsu_ps = {found['tsu'] * 1e12:.4f}")
    print(f"code_err_lsb = {trim.code_error(codes_25, t_25):.4f}")
    print(f"fit_err_lsb = {float(np.max(np.abs(codes_25[inside] - line[inside]))):.4f}")
    print(f"valid_ns = {max(settle for _, _, settle, *_ in results) * 1e9:.4f}")
    print(f"power_mw = {float(np.mean(power)):.5f}")
    print(f"iref_pin_v = {max(iref):.4f}")
    print(f"iref_headroom_v = {vdd - max(iref):.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
