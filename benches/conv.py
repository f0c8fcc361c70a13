"""conv bench: the whole converter converting (rows conversion_tt, conversion_corners, valid_time, power).

At the sign-off's corner: the trim search and array check (clivern.trim), then the whole circuit, clivern
(tdc_core as transistors, each q into the kit's sg13g2_buf_1, the encoder RTL in d_cosim), from 50 ohm
sources with 30 ps edges. Each conversion is a deck of its own that starts from the circuit's rest state
(every line low, every arbiter holding one defined bit: clivern.trim.nodesets): start rises at FIRST, stop
T later, both fall at FIRST + HIGH as clk rises and the encoder registers the code, which is read READ
later; rst_n is released at RELEASE. Decks run WORKERS at a time, one ngspice thread each. One more deck
runs two whole periods at 40 MS/s (25 ns) for the power and the iref pin, at tt only; its first conversion
is one of the 25.

The converter's own transition levels come from the conversions (review V3): near its decision stage k's
pin skew follows T one for one, so a conversion at T gives T_k = T - (skew_k - t_su) for the stages whose
skew lies within WITHIN of t_su (clivern.edges.thresholds_from_skews; t_su from the slice's bisection).
    pass 1   the 25 intervals, 0 to 420 ps; a probe at the array check's T_40; at tt the power deck
    pass 2   the near cases T_k + offset for k in NEAR (R1), T_k from pass 1
    then     each near case none of whose tries came within SETTLED of its target skew, again at the mean
             of its tries' estimates T - (skew - target), at most AGAIN more times; the near case is its
             try nearest the target
The end-point line runs through T_1 (from the conversions at 0 and 17.5 ps) and T_40 (from the probe).
Between decks that differ only in T the skews move by up to about 0.2 ps more or less than T (the
simulator's step control at the project's reltol; docs/failures.md F15), hence the tries.
Prints:
    code_err_lsb   worst |code - T / 12 ps| over the 25 intervals
    fit_err_lsb    worst |code - ((T - T_1) / LSB_c + 1/2)| against the corner's own end-point line,
                   LSB_c = (T_40 - T_1) / 39, over the 25 intervals within full scale
    valid_ns       stop edge at its pin (50%) to the last q within 10% of its rail, worst conversion;
                   a q that never settles fails the bench
    power_mw       at tt only (the power row's corner): mean vdda power (buffer, bias with iref, chains,
                   arbiters) over the power deck's second period (its first starts from the rest state)
    iref_pin_v, iref_headroom_v   at tt only: the iref pin's voltage, and vdda less it
    near_K_skew_ps  each near case's pin skew less its arbiter's threshold (after the bit it held)
    near_skew_ps   the largest |near_K_skew_ps| (project row near_case_skew: the worst case of R1 is run)
and each conversion's T and code. The stages are the drawn vdl_stage's extraction (signoff/clivern.toml);
tdc_inbuf, tdc_bias and the encoder's first cells are schematics.
"""

import numpy as np

from clivern import edges, slice as slice_, spicerun, trim

PERIOD = 25e-9         # 40 MS/s
FIRST = 0.5e-9         # start's rising edge
HIGH = 12.5e-9         # start and stop high this long; clk rises as they fall
READ = 0.25e-9         # the code is read this long after clk rises
EDGE = 30e-12
RELEASE = 0.3e-9       # rst_n rises here, long before the clk edge
NEAR = ((6, -0.01e-12), (18, 0.01e-12), (33, -0.01e-12))   # (stage k, offset from T_k)
WITHIN = 0.75 * trim.LSB       # a conversion's skews give T_k for the stages this near their decision
SETTLED = 0.05e-12             # a near case this close to its target is not run again
AGAIN = 1                      # at most this many more tries of a near case (each costs a whole conversion)
MIDDLE = 12                    # the power deck converts interval 12 (210 ps) twice; its first conversion,
                               # from the rest state as every other, is that interval's
VVP = "build/rtl/tdc_enc_cosim.vvp"
WORKERS = 4
TAPS = [spicerun.core_net("xtop.xcore", f"xarray.{chain}{k}") for k in range(1, trim.STAGES + 1) for chain in "sp"]


def body(pair, vdd, intervals, model, nodesets, end=None):
    """The whole circuit converting each interval once, a period apart, from its rest state."""
    starts = [n * PERIOD + FIRST for n in range(len(intervals))]
    falls = [t + HIGH for t in starts]
    stops = [t + interval for t, interval in zip(starts, intervals)]
    end = end or falls[-1] + READ
    saved = " ".join([f"v(xtop.q{k})" for k in range(1, trim.STAGES + 1)] + [f"v({tap})" for tap in TAPS]
                     + [f"v(code{bit})" for bit in range(6)] + ["v(start)", "v(stop)", "v(iref)"])
    return f"""
* KLU in place of Sparse 1.3: about 10% less time on the whole circuit; this bench runs no .noise
.options klu
.model tdc_enc_rtl d_cosim simulation="ivlng" sim_args=["{model}"] delay=1p
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
{spicerun.iref_source()}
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


def mean(t, v, begin, end):
    """Time average of v over [begin, end] (trapezoids on the simulator's own points)."""
    keep = (t >= begin) & (t <= end)
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def read_conversion(raw, n, interval, vdd):
    """Conversion n of a deck: {T, code, settle (worst q after the stop pin's 50% crossing), skews
    (tp_k - ts_k at each stage's arbiter pins), held (each q's bit before the conversion)}."""
    t, half = raw["time"], vdd / 2
    begin = n * PERIOD + FIRST
    bits = [float(np.interp(begin + HIGH + READ, t, raw[f"v(code{bit})"])) for bit in range(6)]
    if any(0.1 * vdd < level < 0.9 * vdd for level in bits):
        raise spicerun.SimulationError(f"conversion at T = {interval * 1e12:.3f} ps: a code bit is mid-rail when read")
    stop = slice_.rising(t, raw["v(stop)"], half, begin - 0.1e-9)
    settle = []
    for k in range(1, trim.STAGES + 1):
        done = settle_time(t, raw[f"v(xtop.q{k})"], stop, begin + HIGH - 0.05e-9, vdd)
        if done is None:
            raise spicerun.SimulationError(f"conversion at T = {interval * 1e12:.3f} ps: q{k} never settled")
        settle.append(done - stop)
    skews = [slice_.rising(t, raw[f"v({spicerun.core_net('xtop.xcore', f'xarray.p{k}')})"], half, begin)
             - slice_.rising(t, raw[f"v({spicerun.core_net('xtop.xcore', f'xarray.s{k}')})"], half, begin) for k in range(1, trim.STAGES + 1)]
    held = [int(np.interp(begin, t, raw[f"v(xtop.q{k})"]) > half) for k in range(1, trim.STAGES + 1)]
    return {"T": interval, "code": sum(1 << bit for bit, level in enumerate(bits) if level > half),
            "settle": max(settle), "skews": skews, "held": held}


def convert(pair, vdd, named, start, model, power=False):
    """One single-conversion deck for each (name, T), and with power the two-period deck 'power' at MIDDLE,
    WORKERS at a time. Returns {name: conversion} (read_conversion) and the power deck's raw data or None."""
    def job(deck, intervals, end=None):
        text = body(pair, vdd, intervals, model, start, end)
        return deck, spicerun.deck(f"clivern whole circuit: {deck}", text, levels=("clivern.spice",)), deck + ".raw"
    jobs = [job(deck, [interval]) for deck, interval in named]
    if power:   # the longest deck first, so that it does not run alone at the end
        jobs.insert(0, job("power", [trim.INTERVALS[MIDDLE]] * 2, end=2 * PERIOD + FIRST))
    spicerun.run_many(jobs, workers=WORKERS, minutes=30)
    folder = spicerun.environment()[2]
    found = {deck: read_conversion(spicerun.read_raw(folder / f"{deck}.raw"), 0, interval, vdd)
             for deck, interval in named}
    return found, spicerun.read_raw(folder / "power.raw") if power else None


def thresholds_held(found, after):
    """Each stage's arbiter threshold in a conversion: the one after the bit that the arbiter held."""
    return np.where(found["held"], after[1], after[0])


def levels_of(conversions, after):
    """{k: T_k} from every conversion given, each stage's from the conversion nearest its decision;
    after = (threshold after a 0, threshold after a 1) of one arbiter (the slice's bisection)."""
    best = {}
    for found in conversions:
        tsu = thresholds_held(found, after)
        for k, level in edges.thresholds_from_skews(found["T"], found["skews"], tsu, WITHIN).items():
            if k not in best or abs(found["T"] - level) < abs(best[k][0] - best[k][1]):
                best[k] = (found["T"], level)
    return {k: level for k, (_, level) in best.items()}


def main():
    name, vdd, _ = spicerun.corner()
    folder = spicerun.environment()[2]
    found = trim.calibrate(vdd, typical=name == "tt")
    pair = found["pair"]
    # ngspice lowers the case of sim_args, so the compiled encoder is linked into the run folder.
    model = folder / "tdc_enc_cosim.vvp"
    model.unlink(missing_ok=True)
    model.symlink_to(spicerun.ROOT / VVP)
    model = "./" + model.name
    start = trim.nodesets(*pair, vdd, "xtop.xcore")   # one rest state serves every deck

    # pass 1: the 25 intervals and a probe at the array check's T_40; at tt the middle interval is the power
    # deck's first conversion
    power = name == "tt"
    named = [(f"conv_{n}", interval) for n, interval in enumerate(trim.INTERVALS) if n != MIDDLE or not power]
    done, power_raw = convert(pair, vdd, named + [("probe_40", found["thresholds"][-1])], start, model, power=power)
    if power:
        done[f"conv_{MIDDLE}"] = read_conversion(power_raw, 0, trim.INTERVALS[MIDDLE], vdd)
    after = (found["tsu_after0"], found["tsu_after1"])
    levels = levels_of(done.values(), after)
    if 1 not in levels or any(k not in levels for k, _ in NEAR):
        raise spicerun.SimulationError(f"pass 1 gave no estimate of T_1 or of a near stage's level: {sorted(levels)}")
    # pass 2 on: the near cases, each aimed at the mean of its tries' estimates T - (skew - target), until one
    # lies within SETTLED of its target, at most AGAIN more times; the near case is its try nearest the target
    tries = {k: [] for k, _ in NEAR}

    def miss(case, k, offset):
        return case["skews"][k - 1] - thresholds_held(case, after)[k - 1] - offset

    for again in range(AGAIN + 1):
        named = []
        for k, offset in NEAR:
            if not tries[k]:
                named.append((f"near_{k}_0", levels[k] + offset))
            elif min(abs(miss(case, k, offset)) for case in tries[k]) > SETTLED:
                named.append((f"near_{k}_{again}", float(np.mean([case["T"] - miss(case, k, offset) for case in tries[k]]))))
        new = convert(pair, vdd, named, start, model)[0]
        for deck, case in new.items():
            tries[int(deck.split("_")[1])].append(case)
        done.update(new)

    for number in range(len(trim.INTERVALS)):
        print(f"conversion_{number}_t_ps = {done[f'conv_{number}']['T'] * 1e12:.4f}")
        print(f"conversion_{number}_code = {done[f'conv_{number}']['code']}")
    worst_near = 0.0
    for k, offset in NEAR:
        case = min(tries[k], key=lambda case: abs(miss(case, k, offset)))
        skew = miss(case, k, offset) + offset
        worst_near = max(worst_near, abs(skew))
        print(f"near_{k}_t_ps = {case['T'] * 1e12:.4f}")
        print(f"near_{k}_skew_ps = {skew * 1e12:.4f}")
        print(f"near_{k}_code = {case['code']}")
        print(f"near_{k}_tries = {len(tries[k])}")
    print(f"near_skew_ps = {worst_near * 1e12:.4f}")
    t_1 = levels[1]
    t_40 = levels_of([done["probe_40"]], after).get(trim.STAGES)
    if t_40 is None:
        raise spicerun.SimulationError("the probe conversion landed too far from T_40 to give it")
    lsb_c = (t_40 - t_1) / (trim.STAGES - 1)
    codes_25 = np.array([done[f"conv_{n}"]["code"] for n in range(len(trim.INTERVALS))])
    t_25 = np.array(trim.INTERVALS)
    line = (t_25 - t_1) / lsb_c + 0.5
    inside = t_25 <= t_40 + lsb_c / 2
    if power:
        span = (PERIOD + FIRST, 2 * PERIOD + FIRST)
        iref = mean(power_raw["time"], power_raw["v(iref)"], *span)
        print(f"power_mw = {-vdd * mean(power_raw['time'], power_raw['i(vvdda)'], *span) * 1e3:.5f}")
        print(f"iref_pin_v = {iref:.4f}")
        print(f"iref_headroom_v = {vdd - iref:.4f}")
        print(f"power_deck_second_code = {read_conversion(power_raw, 1, trim.INTERVALS[MIDDLE], vdd)['code']}")
    print(f"array_lsb_ps = {found['lsb'] * 1e12:.4f}")
    print(f"tsu_ps = {found['tsu'] * 1e12:.4f}")
    print(f"t_1_ps = {t_1 * 1e12:.4f}")
    print(f"t_40_ps = {t_40 * 1e12:.4f}")
    print(f"line_lsb_ps = {lsb_c * 1e12:.4f}")
    print(f"code_err_lsb = {trim.code_error(codes_25, t_25):.4f}")
    print(f"fit_err_lsb = {float(np.max(np.abs(codes_25[inside] - line[inside]))):.4f}")
    print(f"valid_ns = {max(case['settle'] for case in done.values()) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
