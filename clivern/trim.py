"""The trim search and the array check, run by every bench that works "after trim" (architecture, Trim).

    LSB(cs, cp) = t1(cs) - t2(cp)                 t1 from the start chain at coarse code cs,
                                                  t2 from the stop chain at fine code cp (slice runs)
    best pair: at tt, the least predicted worst |code(T) - T/12 ps| over a dense sweep of 0 to 420 ps
               (never the 25 test intervals), with the mid-tread thresholds (k - 1/2) * LSB; elsewhere
               the LSB nearest 12 ps
    array:     T_k = t_su + (ts_k - tp_k) + 1000 ps  (stop launched 1000 ps late: D first everywhere)
               lsb = (T_40 - T_1) / 39,   fs = T_40
    again:     the pair is chosen again from the last array run's thresholds and measured, until its LSB lies
               within NEAR of 12 ps (the plan's budget: 0.1 ps at tt, 0.3 ps elsewhere) or the choice repeats,
               at most ARRAY_RUNS array runs; the pair kept is the measured one that scores best on its own
               thresholds. A slice pair's LSB moves by up to 0.17 ps from slice to array (clean-clone run at
               a76656f, tt: 12.02 -> 12.18 ps at one pair, 11.86 -> 11.85 at the next), so one correction
               left the array at 11.85 ps and conversion_tt at 1.0 LSB.
"""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import slice as slice_, spicerun

LSB = 12e-12
STAGES = 40
CODES = range(16)
INTERVALS = np.linspace(0, 420e-12, 25)      # the conversion test's intervals (conv bench)
SWEEP = np.arange(0, 420.25e-12, 0.25e-12)    # the pair choice's dense sweep (architecture, Trim; review V4)
CELLS = slice_.CELLS
NEAR = {True: 0.1e-12, False: 0.3e-12}        # the array's LSB budget at best trim: tt, other corners
ARRAY_RUNS = 3
# The trim curves' slice decks at chgtol 1e-16 C. At the project's 1e-14 C a stage's delay carries the step
# control's noise (docs/failures.md F21): the stop chain's fine steps read 0.02 to 0.22 ps where they are 0.09
# to 0.16 ps, one of them upward, so the pair grid (trim_grid) measured the noise, 0.17 to 0.20 ps against
# 0.13 ps at tt (docs/failures.md F30); the model's curves use the same (F26)
CURVES = ".options chgtol=1e-16"
# The arbiter's tail drains (vdl_arb's s1 and s2, under MT1 and MT2) float while both inputs are low. At the
# operating point leakage holds them near 1.0 V (tt); a conversion pulls them to 0 V, and one period later they
# have come back only to about 0.87 V, where they stay from conversion to conversion at 40 MS/s (microseconds
# to reach the operating point's value). Decks that start from the operating point gave pin skews up to
# 3.8 ps away from a stream's at stage 40 (conv's stream deck at tt; docs/failures.md F43), so every deck that
# starts from the rest state holds them, by .ic, where a conversion leaves them (stream_tails)
TAILS = re.compile(r"xarb[._]s[12]$")
STREAM_PERIOD, STREAM_HIGH, STREAM_FIRST = 25e-9, 12.5e-9, 0.5e-9   # 40 MS/s, as the conv bench converts
_TAILS_FOUND = {}


def predicted_codes(lsb, intervals=INTERVALS):
    """Codes of a perfect mid-tread vernier of this LSB: the count of thresholds (k - 1/2) * lsb below T."""
    levels = (np.arange(1, STAGES + 1) - 0.5) * lsb
    return np.array([int(np.sum(interval > levels)) for interval in intervals])


def code_error(codes, intervals, lsb=LSB):
    """Worst |code - T / LSB| in LSB."""
    return float(np.max(np.abs(np.asarray(codes) - np.asarray(intervals) / lsb)))


def choose_pair(t1, t2, typical, levels=None, pair=None):
    """(cs, cp) from the per-code delays: see the module's docstring.

    Once the array has been measured at one pair (levels: its thresholds T_k), each candidate's thresholds
    are predicted from them, T_k + k * (LSB(candidate) - LSB(measured)), with the array's LSB in place of
    the slice's: this carries the array's own offset and its difference from the slice into the choice.
    """
    stages = np.arange(1, STAGES + 1)
    if levels is None:
        base, measured = (stages - 0.5) * LSB, None
    else:
        base, measured = np.asarray(levels), t1[pair[0]] - t2[pair[1]]
    array_lsb = (base[-1] - base[0]) / (STAGES - 1)

    def score(candidate):
        slice_lsb = t1[candidate[0]] - t2[candidate[1]]
        if measured is None:
            return levels_score((stages - 0.5) * slice_lsb, typical)
        return levels_score(base + stages * (slice_lsb - measured), typical)
    return min(((cs, cp) for cs in CODES for cp in CODES), key=score)


def levels_score(levels, typical):
    """A pair's score from its thresholds T_1..T_40 (predicted or measured): at tt the worst |code(T) - T/12 ps|
    over the dense sweep, then the LSB's distance from 12 ps; elsewhere that distance alone. Lower is better."""
    levels = np.asarray(levels)
    nearness = abs((levels[-1] - levels[0]) / (STAGES - 1) - LSB)
    if not typical:
        return (nearness,)
    codes = np.sum(SWEEP[:, None] > levels[None, :], axis=1)
    return (round(code_error(codes, SWEEP), 4), nearness)


def grid_step(t1, t2, around=1e-12):
    """Largest gap between neighbouring pair LSBs within +-around of 12 ps (the trim resolution)."""
    values = np.sort([t1[cs] - t2[cp] for cs in CODES for cp in CODES])
    near = values[np.abs(values - LSB) <= around]
    if near.size < 2:
        return float("inf")
    return float(np.max(np.diff(near)))


def nodesets(trim_s, trim_p, vdd, core):
    """.nodeset lines for every stage of the array under `core` (xcore, xtop.xcore, or "" for an array and bias
    at the deck's top) and its bias lines; with core None, the one stage's rest state itself, {inner node: volts}, for decks that name their stages.

    The array's operating point does not converge by itself (42 bistable keepers and their floating
    clocked nodes: docs/failures.md), so it starts from the operating point of one stage with both
    inputs low, found on a one-stage slice, copied to each stage, and from the bias's own, each named as the
    netlist has it (spicerun.core_net). The arbiter's tail drains are held by .ic where a conversion at
    40 MS/s leaves them (stream_tails), so that a deck's conversion is a stream's, not the first after
    power-up.
    """
    found = spicerun.operating_point(f"nodes_{trim_s}_{trim_p}", one_stage(trim_s, trim_p, vdd), levels=())
    lines = [slice_.bias_nodesets(trim_s, trim_p, vdd, core)]
    inner = {name.split(".", 1)[1]: value for name, value in found.items() if name.startswith("xstage_1.")}
    if not inner:
        raise spicerun.SimulationError("the one-stage operating point printed no inner node of the stage")
    if core is None:
        return inner
    tails = stream_tails(trim_s, trim_p, vdd, inner)
    for stage in [f"xstage_{k}" for k in range(1, STAGES + 1)] + ["xdummy_head", "xdummy_tail"]:
        lines += stage_lines(core, stage, inner, tails)
    return "\n".join(lines)


def one_stage(trim_s, trim_p, vdd, inputs=("0", "0")):
    """The one-stage slice of nodesets and stream_tails: the bias and one stage, its inputs on the nets `inputs`
    (start, stop), its q loaded by the encoder's first cell."""
    return f"""
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
{spicerun.iref_source()}
{spicerun.trim_sources(trim_s, trim_p, vdd)}
xbias iref {spicerun.trim_pins()} vbn_s vbp_s vbn_p vbp_p vdda 0 tdc_bias
xstage_1 {inputs[0]} {inputs[1]} s1 p1 q1 vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage
xload_1 ql1 q1 vddd 0 sg13g2_buf_1
{slice_.bias_nodesets(trim_s, trim_p, vdd)}
"""


def stage_lines(core, stage, inner, tails):
    """A stage's rest state as deck lines: .nodeset for each inner node of the operating point `inner`, and .ic
    for the arbiter's tail drains at their values in a stream, `tails` (stream_tails)."""
    return ([f".nodeset v({spicerun.core_net(core, f'xarray.{stage}.{name}')})={value}"
             for name, value in inner.items() if name not in tails]
            + [f".ic v({spicerun.core_net(core, f'xarray.{stage}.{name}')})={value:.6g}" for name, value in tails.items()])


def stream_tails(trim_s, trim_p, vdd, inner):
    """{inner node: volts} of the arbiter's tail drains (TAILS) one period after a conversion at 40 MS/s: the
    one-stage slice of nodesets from its operating point `inner`, both inputs rising STREAM_FIRST in (stop
    20 ps after start) and falling STREAM_HIGH later, read at the next conversion's start, STREAM_PERIOD
    after the first. Found once for each pair and supply in a run."""
    key = (trim_s, trim_p, vdd)
    if key in _TAILS_FOUND:
        return _TAILS_FOUND[key]
    names = [name for name in inner if TAILS.search(name)]
    if len(names) != 2:
        raise spicerun.SimulationError(f"the stage's rest state names {len(names)} arbiter tail drains, not 2: {names}")
    first, fall, end = STREAM_FIRST, STREAM_FIRST + STREAM_HIGH, STREAM_FIRST + STREAM_PERIOD
    text = f"""
vstart sin 0 pwl({spicerun.pwl_edges([first], [fall], vdd, slice_.EDGE)})
vstop pin 0 pwl({spicerun.pwl_edges([first + 20e-12], [fall], vdd, slice_.EDGE)})
""" + one_stage(trim_s, trim_p, vdd, inputs=("sin", "pin")) + "\n".join(f".nodeset v(xstage_1.{name})={value}" for name, value in inner.items()) + f"""
.save {" ".join(f"v(xstage_1.{name})" for name in names)}
.tran 100p {end * 1e9:.6g}n 0 50p
"""
    name = f"tails_{trim_s}_{trim_p}"
    spicerun.run(name, spicerun.deck(f"clivern stream state of the arbiter's tails: {name}", text, levels=()), raw=name + ".raw")
    raw = spicerun.read_raw(spicerun.environment()[2] / (name + ".raw"))
    found = {node: float(np.interp(end, raw["time"], raw[f"v(xstage_1.{node})"])) for node in names}
    _TAILS_FOUND[key] = found
    return found


def array_body(trim_s, trim_p, vdd, delay=slice_.TAPS, stop_ns=6):
    """tdc_core from 50 ohm sources, stop launched `delay` after start, every q loaded by the encoder's first cell."""
    launch = 0.2e-9
    taps = " ".join(f"v({spicerun.core_net('xcore', f'xarray.s{k}')}) v({spicerun.core_net('xcore', f'xarray.p{k}')})"
                    for k in range(1, STAGES + 1))
    loads = "\n".join(f"xload_{k} ql{k} q{k} vddd 0 sg13g2_buf_1" for k in range(1, STAGES + 1))
    qs = " ".join(f"q{k}" for k in range(STAGES, 0, -1))
    return f"""
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
{spicerun.iref_source()}
{spicerun.trim_sources(trim_s, trim_p, vdd)}
vstart start_src 0 pwl({spicerun.pwl_edges([launch], [], vdd, slice_.EDGE)})
rstart start_src start 50
vstop stop_src 0 pwl({spicerun.pwl_edges([launch + delay], [], vdd, slice_.EDGE)})
rstop stop_src stop 50
xcore start stop iref {spicerun.trim_pins()} {qs} vdda 0 tdc_core
{loads}
{nodesets(trim_s, trim_p, vdd, "xcore")}
* KLU in place of Sparse 1.3: the rails' ladder (clivern.rails) couples each rail's 42 stage nodes densely, and
* Sparse 1.3 took 300 s for this deck at tt where KLU takes 74 s, the tap times within 0.03 LSB (docs/failures.md)
.options klu
.save {taps} v(start) v(stop)
.tran 200p {stop_ns}n
"""


def array_taps(trim_s, trim_p, vdd, delay=slice_.TAPS):
    """(ts, tp): 50% rising crossings at each stage's start and stop taps, stages 1..40, seconds."""
    name = f"array_{trim_s}_{trim_p}_{delay * 1e12:.0f}ps"
    spicerun.run(name, spicerun.deck("clivern array check", array_body(trim_s, trim_p, vdd, delay)), raw=name + ".raw")
    return tap_times(spicerun.read_raw(spicerun.environment()[2] / (name + ".raw")), vdd)


def tap_times(raw, vdd):
    """(ts, tp) of an array_body transient's raw file: 50% rising crossings at stages 1..40, seconds."""
    def crossings(chain):
        return np.array([slice_.rising(raw["time"], raw[f"v({spicerun.core_net('xcore', f'xarray.{chain}{k}')})"],
                                       vdd / 2) for k in range(1, STAGES + 1)])
    return crossings("s"), crossings("p")


def curves(vdd, workers=1):
    """t1, t2 (16 codes each, s): the slice's stage delays at trim_s = trim_p = code, one deck a code at CURVES,
    WORKERS decks at a time."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda code: slice_.stage_delays(code, code, vdd, options=CURVES), CODES))
    return np.array([f[0] for f in found]), np.array([f[1] for f in found])


def calibrate(vdd, typical, say=print):
    """Trim search on the slice, the arbiter's mean threshold there, then the array: measured at the slice's
    choice, the pair chosen again from the array's thresholds and measured where it differs, and once more
    where that array's LSB misses NEAR (the module's 'again'); the best measured pair is kept.

    Returns a dict: t1, t2 (per code), pair, tsu (mean of tsu_after0 and tsu_after1, the thresholds after a
    previous 0 and 1), hysteresis, thresholds T_k (seconds), lsb, fs, reach, grid.
    """
    t1, t2 = curves(vdd)
    first = choose_pair(t1, t2, typical)
    found = slice_.thresholds(*first, vdd, guess=slice_.stage_delays(*first, vdd)[2])
    tsu = (found["after0"] + found["after1"]) / 2
    def measure(pair):
        ts, tp = array_taps(*pair, vdd)
        return tsu + (ts - tp) + slice_.TAPS
    measured = {first: measure(first)}
    say(f"slice_pair_lsb_ps = {(t1[first[0]] - t2[first[1]]) * 1e12:.4f}")
    say(f"slice_pair_array_lsb_ps = {(measured[first][-1] - measured[first][0]) / (STAGES - 1) * 1e12:.4f}")
    last = first
    while len(measured) < ARRAY_RUNS:
        pair = choose_pair(t1, t2, typical, measured[last], last)
        lsb = (measured[last][-1] - measured[last][0]) / (STAGES - 1)
        if pair in measured or last != first and abs(lsb - LSB) <= NEAR[typical]:
            break
        measured[pair] = measure(pair)
        last = pair
    pair = min(measured, key=lambda candidate: levels_score(measured[candidate], typical))
    levels = measured[pair]
    say(f"trim_array_runs = {len(measured)}")
    say(f"trim_s = {pair[0]}")
    say(f"trim_p = {pair[1]}")
    return {"t1": t1, "t2": t2, "pair": pair, "tsu": tsu, "tsu_after0": found["after0"], "tsu_after1": found["after1"],
            "hysteresis": found["after1"] - found["after0"],
            "resolve": max(found["resolve0"], found["resolve1"]),
            "thresholds": levels, "lsb": (levels[-1] - levels[0]) / (STAGES - 1), "fs": levels[-1],
            "reach_max": t1[0] - t2[15], "reach_min": t1[15] - t2[0], "grid": grid_step(t1, t2)}
