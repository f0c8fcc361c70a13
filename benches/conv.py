"""conv bench: the whole converter converting (rows conversion_tt, conversion_corners, valid_time, power,
near_case_skew, stream_skew).

At the sign-off's corner: the trim search and array check (clivern.trim), then the whole circuit, clivern
(tdc_core as transistors, each q into the kit's sg13g2_buf_1, the encoder RTL in d_cosim), from 50 ohm
sources with 30 ps edges. Each conversion is a deck of its own that starts from the circuit's rest state
(every line low, every arbiter holding one defined bit: rest_state): start rises at FIRST, stop T later,
both fall at FIRST + HIGH as clk rises and the encoder registers the code, which is read READ later; rst_n
is released at RELEASE. Decks run WORKERS at a time, one ngspice thread each. At tt one more deck, the stream
deck, converts the middle interval three times in a stream at 40 MS/s (25 ns) for the power, the iref pin and
the stream's skews; its first conversion is one of the 25.

The converter's own transition levels come from the conversions (review V3): near its decision stage k's
pin skew follows T one for one, so a conversion at T gives T_k = T - (skew_k - t_su) for the stages whose
skew lies within WITHIN of t_su (clivern.edges.thresholds_from_skews; t_su from the slice's bisection,
after the bit that the arbiter held).
    pass 1   the 25 intervals, 0 to 420 ps; a probe at the array check's T_40; at tt the stream deck
    pass 2   the near cases T_k + offset (+ the slice's hysteresis for a deck holding the other bit) for
             each (k, offset, held) of NEAR (R1, review W5), T_k from pass 1
    then     each near case none of whose tries came within SETTLED of its target skew, again at the mean
             of its tries' estimates T - (skew - target), at most AGAIN more times; the near case is its
             try nearest the target
The end-point line runs through T_1 (from the conversions at 0 and 17.5 ps) and T_40 (from the probe).
Between decks that differ only in T the skews move by up to about 0.2 ps more or less than T (the
simulator's step control at the project's reltol; docs/failures.md F15), hence the tries.

The rest states: trim.nodesets' (the one-stage slice's operating point with both inputs low, copied to each
stage) settles with qb low, so in every deck of pass 1 and the stream deck all 40 arbiters hold 1, as after a
conversion past full scale. The other rest state (rest_state) holds 0, as after a conversion at T <= 0: the
same one-stage operating point found again with qb and q set to the other rails, so the two differ in the held
bit alone. A long conversion first in the same deck would also give the other bit, but it doubles the deck
and brings the stream's own state (the bias's recovery, which the stream deck measures) into a case meant for
the held bit. Both rest states hold the arbiter's tail drains by .ic where a conversion at 40 MS/s leaves
them (trim.stream_tails): from the operating point's 1.0 V they moved stage 40's pin skew 3.8 ps from a
stream's at tt (docs/failures.md F43).
The near cases (review W5): stage 40 is the latest decision, valid_time's worst case, run from both rest
states, each offset 0.01 ps toward the side where its arbiter would leave the bit it held; the side a near
case lands on is within the step noise of F15 (at tt near_40_held0 and near_18_held0 kept their 0, q settling
at once), so valid_time takes whichever decision each made; stage 18 from the deck holding 0 too.
Every try of every near case must give a code within 1 LSB, judged as the conversion rows judge the 25 intervals
at that corner: against T / 12 ps at tt (conversion_tt), against the corner's own end-point line elsewhere
(conversion_corners, whose corners the specification holds to that line), or the bench fails naming the case.
At ss_cold near_18_held0 lay 1.02 LSB from T / 12 ps (code 18 at 203.8 ps: the corner's offset and gain; conv
at ss_cold, a design run at a1e5a1a).
Prints:
    code_err_lsb   worst |code - T / 12 ps| over the 25 intervals
    fit_err_lsb    worst |code - ((T - T_1) / LSB_c + 1/2)| against the corner's own end-point line,
                   LSB_c = (T_40 - T_1) / 39, over the 25 intervals within full scale
    valid_ns       stop edge at its pin (50%) to the last q within 10% of its rail, worst conversion (the 25,
                   the probe, every near case's every try, and at tt the stream's three); a q that never
                   settles fails the bench
    power_mw       at tt only (the power row's corner): mean vdda power (buffer, bias with iref, chains,
                   arbiters) over the stream deck's second period (its first starts from the rest state)
    iref_pin_v, iref_headroom_v   at tt only: the iref pin's voltage, and vdda less it
    stream_skew_ps at tt only: largest |skew_k| difference, stages 1..40, between the stream's third conversion
                   and its first, which is the single conversion from the rest state at the same T (review W8;
                   project row stream_skew)
    NAME_skew_ps   each near case's pin skew less its arbiter's threshold (after the bit it held); NAME is
                   near_K_heldB, B the bit its deck's arbiters held; NAME_settle_ns its own q_K's settle time
                   (stop pin to q_K within 10% of its rail; valid_ns takes every q of every try)
    near_skew_ps   the largest |NAME_skew_ps| (project row near_case_skew: the worst case of R1 is run)
    near_code_err_lsb, near_fit_err_lsb   the worst |code - T / 12 ps| and |code - end-point line| over every
                   try of every near case
and each conversion's T and code. Every analog block is its drawn extraction (signoff/clivern.toml), the
array's with the rails' ladder; the encoder's first cells are the kit's netlist.
"""

import os
import re

import numpy as np

from clivern import edges, slice as slice_, spicerun, trim

PERIOD = 25e-9         # 40 MS/s
FIRST = 0.5e-9         # start's rising edge
HIGH = 12.5e-9         # start and stop high this long; clk rises as they fall
READ = 0.25e-9         # the code is read this long after clk rises
EDGE = 30e-12
RELEASE = 0.3e-9       # rst_n rises here, long before the clk edge
# (stage k, offset from T_k, the bit every arbiter holds at the deck's start; 1 is trim.nodesets' rest state, that
# of every other deck). Stage 40 is the latest decision (valid_time's worst case, review W5), run from both held
# bits, each offset toward leaving the bit it held (where it lands is within F15's step noise); stage 18 from a deck holding 0, a decision in the
# chain's middle that sets q against its keeper; 6 and 33 as before, from decks holding 1
NEAR = ((6, -0.01e-12, 1), (18, 0.01e-12, 0), (33, -0.01e-12, 1), (40, 0.01e-12, 0), (40, -0.01e-12, 1))
WITHIN = 0.75 * trim.LSB       # a conversion's skews give T_k for the stages this near their decision
SETTLED = 0.05e-12             # a near case this close to its target is not run again
AGAIN = 1                      # at most this many more tries of a near case (each costs a whole conversion)
MIDDLE = 12                    # the stream deck converts interval 12 (210 ps) three times; its first conversion,
                               # from the rest state as every other, is that interval's
STREAM = 3                     # conversions in the stream deck: the third has two real ones before it (review W8)
VVP = "build/rtl/tdc_enc_cosim.vvp"
WORKERS = int(os.environ.get("CLIVERN_CONV_WORKERS", "4"))   # decks at once; a shared machine may ask fewer
TAPS = [spicerun.core_net("xtop.xcore", f"xarray.{chain}{k}") for k in range(1, trim.STAGES + 1) for chain in "sp"]


def label(k, held):
    """A near case's name in the printed figures: near_K_heldB, B the bit its deck's arbiters held."""
    return f"near_{k}_held{held}"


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


def rest_state(pair, vdd, held):
    """(.nodeset lines for the whole circuit at rest with each of the 40 arbiters holding `held`, the bit that
    clivern.trim.nodesets' rest state holds).

    trim.nodesets copies the one-stage slice's operating point (both inputs low) to every stage; that point
    settles with qb low, so its arbiters hold 1. For the other bit the same one-stage operating point is found
    again from it with qb and q set to the other rails, then copied to stages 1..40 as trim.nodesets copies its
    own (the end dummies keep trim's), and each q is set too: the two rest states differ in the held bit alone.
    Every deck checks that each q held the bit asked for when start rose (convert, read_conversion's held)."""
    core = "xtop.xcore"
    base = trim.nodesets(*pair, vdd, None)
    qb = [name for name in base if re.search(r"xarb[._]qb$", name)]
    if len(qb) != 1:
        raise spicerun.SimulationError(f"the stage's rest state names no single arbiter qb node: {sorted(base)}")
    usual = int(base[qb[0]] < vdd / 2)
    if held == usual:
        return trim.nodesets(*pair, vdd, core), usual
    guess = dict(base, **{qb[0]: vdd * (1 - held)})
    text = trim.one_stage(*pair, vdd) + f""".nodeset v(q1)={vdd * held}
""" + "\n".join(f".nodeset v(xstage_1.{name})={value}" for name, value in guess.items())
    found = spicerun.operating_point(f"nodes_{pair[0]}_{pair[1]}_held{held}", text, levels=())
    other = {name.split(".", 1)[1]: value for name, value in found.items() if name.startswith("xstage_1.")}
    if "q1" not in found or int(found["q1"] > vdd / 2) != held or qb[0] not in other or int(other[qb[0]] < vdd / 2) != held:
        raise spicerun.SimulationError(f"the one-stage rest state holding {held} did not hold it: q1 = {found.get('q1')} V")
    lines = [slice_.bias_nodesets(*pair, vdd, core)]
    tails = trim.stream_tails(*pair, vdd, base)   # the arbiter's tail drains where a conversion leaves them, as trim.nodesets
    for stage, inner in [(f"xstage_{k}", other) for k in range(1, trim.STAGES + 1)] + [("xdummy_head", base), ("xdummy_tail", base)]:
        lines += trim.stage_lines(core, stage, inner, tails)
    lines += [f".nodeset v(xtop.q{k})={found['q1']}" for k in range(1, trim.STAGES + 1)]
    return "\n".join(lines), usual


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
    """Conversion n of a deck: {T, code, settle (worst q after the stop pin's 50% crossing), settles (each
    q's, stages 1..40), skews (tp_k - ts_k at each stage's arbiter pins), held (each q's bit before the
    conversion)}."""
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
            "settle": max(settle), "settles": settle, "skews": skews, "held": held}


def convert(pair, vdd, named, rests, model, stream=None):
    """One single-conversion deck for each (name, T, held bit), from rests[held] (rest_state's nodesets), and
    with stream (a held bit) the deck 'stream' (STREAM conversions of MIDDLE, from rests[stream]), WORKERS at a
    time. Returns
    {name: conversion} (read_conversion) and the stream deck's raw data or None. A deck whose arbiters did not
    all hold the bit asked for when start rose fails the bench."""
    def job(deck, intervals, held, end=None):
        text = body(pair, vdd, intervals, model, rests[held], end)
        return deck, spicerun.deck(f"clivern whole circuit: {deck}", text, levels=("clivern.spice",)), deck + ".raw"
    jobs = [job(deck, [interval], held) for deck, interval, held in named]
    if stream is not None:   # the longest deck first, so that it does not run alone at the end; it ends at the last read
        jobs.insert(0, job("stream", [trim.INTERVALS[MIDDLE]] * STREAM, stream))
    spicerun.run_many(jobs, workers=WORKERS, minutes=30)
    folder = spicerun.environment()[2]
    found = {}
    for deck, interval, held in named:
        found[deck] = read_conversion(spicerun.read_raw(folder / f"{deck}.raw"), 0, interval, vdd)
        if any(bit != held for bit in found[deck]["held"]):
            raise spicerun.SimulationError(f"deck {deck}: the arbiters did not all hold {held} when start rose: {found[deck]['held']}")
    return found, spicerun.read_raw(folder / "stream.raw") if stream is not None else None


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
    rests, usual = {}, None   # the rest state of each held bit; usual, trim.nodesets' bit, serves pass 1
    for held in (0, 1):
        rests[held], usual = rest_state(pair, vdd, held)

    # pass 1: the 25 intervals and a probe at the array check's T_40; at tt the middle interval is the stream
    # deck's first conversion
    stream = name == "tt"
    named = [(f"conv_{n}", interval, usual) for n, interval in enumerate(trim.INTERVALS) if n != MIDDLE or not stream]
    done, stream_raw = convert(pair, vdd, named + [("probe_40", found["thresholds"][-1], usual)], rests, model,
                               stream=usual if stream else None)
    streamed = []
    if stream:
        streamed = [read_conversion(stream_raw, n, trim.INTERVALS[MIDDLE], vdd) for n in range(STREAM)]
        if any(bit != usual for bit in streamed[0]["held"]):
            raise spicerun.SimulationError(f"the stream deck's arbiters did not all hold {usual} when start rose: {streamed[0]['held']}")
        done[f"conv_{MIDDLE}"] = streamed[0]
    after = (found["tsu_after0"], found["tsu_after1"])
    levels = levels_of(done.values(), after)
    if 1 not in levels or any(k not in levels for k, _, _ in NEAR):
        raise spicerun.SimulationError(f"pass 1 gave no estimate of T_1 or of a near stage's level: {sorted(levels)}")
    # pass 2 on: the near cases, each aimed at the mean of its tries' estimates T - (skew - target), until one
    # lies within SETTLED of its target, at most AGAIN more times; the near case is its try nearest the target.
    # Pass 1's levels are after the usual bit: a deck holding the other moves the threshold by the slice's hysteresis.
    tries = {(k, held): [] for k, _, held in NEAR}

    def miss(case, k, offset):
        return case["skews"][k - 1] - thresholds_held(case, after)[k - 1] - offset

    for again in range(AGAIN + 1):
        named = []
        for k, offset, held in NEAR:
            deck = f"{label(k, held)}_{again}"
            if not tries[k, held]:
                named.append((deck, levels[k] + after[held] - after[usual] + offset, held))
            elif min(abs(miss(case, k, offset)) for case in tries[k, held]) > SETTLED:
                named.append((deck, float(np.mean([case["T"] - miss(case, k, offset) for case in tries[k, held]])), held))
        if not named:
            break
        new = convert(pair, vdd, named, rests, model)[0]
        for deck, _, held in named:
            tries[int(deck.split("_")[1]), held].append(new[deck])
        done.update(new)

    for number in range(len(trim.INTERVALS)):
        print(f"conversion_{number}_t_ps = {done[f'conv_{number}']['T'] * 1e12:.4f}")
        print(f"conversion_{number}_code = {done[f'conv_{number}']['code']}")
    worst_near, wrong = 0.0, []
    for k, offset, held in NEAR:
        case = min(tries[k, held], key=lambda case: abs(miss(case, k, offset)))
        skew = miss(case, k, offset) + offset
        worst_near = max(worst_near, abs(skew))
        print(f"{label(k, held)}_t_ps = {case['T'] * 1e12:.4f}")
        print(f"{label(k, held)}_skew_ps = {skew * 1e12:.4f}")
        print(f"{label(k, held)}_code = {case['code']}")
        print(f"{label(k, held)}_settle_ns = {case['settles'][k - 1] * 1e9:.4f}")
        print(f"{label(k, held)}_tries = {len(tries[k, held])}")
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
    # every try of every near case judged as the conversion rows judge the 25 intervals at this corner: against
    # T / 12 ps at tt (conversion_tt), against the corner's own end-point line elsewhere (conversion_corners);
    # both errors printed
    near_abs, near_fit, wrong = 0.0, 0.0, []
    for k, _, held in NEAR:
        for n, each in enumerate(tries[k, held]):
            absolute = abs(each["code"] - each["T"] / trim.LSB)
            fitted = abs(each["code"] - ((each["T"] - t_1) / lsb_c + 0.5))
            near_abs, near_fit = max(near_abs, absolute), max(near_fit, fitted)
            if (absolute if name == "tt" else fitted) > 1:
                wrong.append(f"{label(k, held)} try {n}: T = {each['T'] * 1e12:.4f} ps gave code {each['code']} "
                             f"({absolute:.3f} LSB from T / 12 ps, {fitted:.3f} LSB from the end-point line)")
    print(f"near_code_err_lsb = {near_abs:.4f}")
    print(f"near_fit_err_lsb = {near_fit:.4f}")
    if stream:
        span = (PERIOD + FIRST, 2 * PERIOD + FIRST)
        iref = mean(stream_raw["time"], stream_raw["v(iref)"], *span)
        print(f"power_mw = {-vdd * mean(stream_raw['time'], stream_raw['i(vvdda)'], *span) * 1e3:.5f}")
        print(f"iref_pin_v = {iref:.4f}")
        print(f"iref_headroom_v = {vdd - iref:.4f}")
        for n, each in enumerate(streamed[1:], 2):
            print(f"stream_{n}_code = {each['code']}")
        moved = np.abs(np.array(streamed[-1]["skews"]) - np.array(streamed[0]["skews"]))
        print(f"stream_skew_stage = {int(np.argmax(moved)) + 1}")
        print(f"stream_skew_ps = {float(np.max(moved)) * 1e12:.4f}")
    print(f"array_lsb_ps = {found['lsb'] * 1e12:.4f}")
    print(f"tsu_ps = {found['tsu'] * 1e12:.4f}")
    print(f"t_1_ps = {t_1 * 1e12:.4f}")
    print(f"t_40_ps = {t_40 * 1e12:.4f}")
    print(f"line_lsb_ps = {lsb_c * 1e12:.4f}")
    print(f"code_err_lsb = {trim.code_error(codes_25, t_25):.4f}")
    print(f"fit_err_lsb = {float(np.max(np.abs(codes_25[inside] - line[inside]))):.4f}")
    print(f"valid_ns = {max(case['settle'] for case in list(done.values()) + streamed) * 1e9:.4f}")
    if wrong:
        raise spicerun.SimulationError("a near case's code is more than 1 LSB from " + ("T / 12 ps: " if name == "tt" else
                                       "the corner's end-point line: ") + "; ".join(wrong))
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
