"""The three-stage slice: per-stage delays for the trim search, and the arbiter's threshold by bisection.

The slice is the input buffer and the bias, then three vdl_stages: a driver stage, the stage under test
and a load stage, each arbiter output loaded by the encoder's first cell (sg13g2_buf_1, on vddd). Start
and stop come from 50 ohm sources with 30 ps edges.

Per-stage delays (architecture, Trim): with stop launched 1000 ps after start (the architecture says 500 ps;
at 500 ps the top stages saw the start edge only ~50 ps ahead, which slowed the stop chain: docs/failures.md),
every arbiter sees D first, as the stages below a decision do in a conversion, and

    t1 = ts_2 - ts_1,   t2 = tp_2 - tp_1      (50% rising crossings at the taps of stages 1 and 2)

The arbiter's threshold (its setup offset t_su, > 0 when start must lead) is the pin skew
tp_2 - ts_2 at which q_2 turns from 0 to 1. Each trial is one transient of four conversions:
a clear 0, a trial after that 0, a clear 1, a trial after that 1, so the thresholds after a previous
0 and after a previous 1 are bisected side by side (the arbiter hysteresis case of the plan's second review).
"""

import functools
import math

import numpy as np

from . import spicerun
from .edges import crossing

PERIOD = 8e-9          # one conversion of the slice: 4 ns high, 4 ns low; an arbiter near balance may take 2 ns at ss_cold
TAPS = 1000e-12        # stop launched this late for the tap times: D far ahead at every arbiter
LAUNCH = 0.5e-9        # start of each conversion within its period
EDGE = 30e-12          # 0-100% edge of the 50 ohm sources
TSU = 5e-12           # the arbiter's threshold at tt (arb bench): the bisection's first guess, nothing more

CELLS = ["tdc_inbuf", "vdl_cell", "vdl_arb", "tdc_bias", "sg13g2_buf_1"]


@functools.lru_cache(maxsize=None)
def bias_point(trim_s, trim_p, vdd):
    """{node: volts} of tdc_bias alone at rest (its lines, iref and its inner nodes xbias.*).

    At ss_cold neither the slice's nor the array's operating point converges from nothing ('trouble with
    node iref'); the bias alone does, and its solution given as .nodeset lets them converge (docs/failures.md).
    """
    text = f"""
vvdda vdda 0 {vdd}
{spicerun.iref_source()}
{spicerun.trim_sources(trim_s, trim_p, vdd)}
xbias iref {spicerun.trim_pins()} vbn_s vbp_s vbn_p vbp_p vdda 0 tdc_bias
"""
    found = spicerun.operating_point(f"bias_{trim_s}_{trim_p}", text)
    wanted = {name: value for name, value in found.items()
              if name in ("iref", "vbn_s", "vbp_s", "vbn_p", "vbp_p") or name.startswith("xbias.")}
    if len(wanted) < 5:
        raise spicerun.SimulationError("the bias's operating point printed no bias line")
    return wanted


def bias_nodesets(trim_s, trim_p, vdd, core=""):
    """.nodeset lines for the bias inside `core` (a subcircuit path such as xcore, or "" at the top)."""
    return "\n".join(f".nodeset v({name if name == 'iref' else spicerun.core_net(core, name)})={value}"
                     for name, value in bias_point(trim_s, trim_p, vdd).items())


STEP = 50e-12          # the transient's step limit (F24)
STEP_AGAIN = 25e-12    # the limit of a second run of a deck that stopped with 'Timestep too small' (F48)


def body(trim_s, trim_p, vdd, delays, stop_ns=None, options="", step=STEP):
    """The slice's circuit and sources; one conversion per entry of delays (stop after start, seconds);
    options: more .options lines for this deck alone; step: the transient's step limit (s)."""
    starts = [n * PERIOD + LAUNCH for n in range(len(delays))]
    stops = [t + d for t, d in zip(starts, delays)]
    falls = [n * PERIOD + LAUNCH + PERIOD / 2 for n in range(len(delays))]
    stop_ns = stop_ns or len(delays) * PERIOD * 1e9
    return f"""
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
{spicerun.iref_source()}
{spicerun.trim_sources(trim_s, trim_p, vdd)}
vstart start_src 0 pwl({spicerun.pwl_edges(starts, falls, vdd, EDGE)})
rstart start_src start 50
vstop stop_src 0 pwl({spicerun.pwl_edges(stops, falls, vdd, EDGE)})
rstop stop_src stop 50
xinbuf start stop s0 p0 vdda 0 tdc_inbuf
xbias iref {spicerun.trim_pins()} vbn_s vbp_s vbn_p vbp_p vdda 0 tdc_bias
xstage_1 s0 p0 s1 p1 q1 vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage
xstage_2 s1 p1 s2 p2 q2 vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage
xstage_3 s2 p2 s3 p3 q3 vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage
{bias_nodesets(trim_s, trim_p, vdd)}
xload_1 ql1 q1 vddd 0 sg13g2_buf_1
xload_2 ql2 q2 vddd 0 sg13g2_buf_1
xload_3 ql3 q3 vddd 0 sg13g2_buf_1
.save v(s1) v(s2) v(p1) v(p2) v(q2)
{options}
* a step limit of {step * 1e12:.6g} ps: {STEP * 1e12:.6g} ps, as in the quiet half-periods the step grew past 60 ps and
* Newton then failed ("Timestep too small" at iref or stop, docs/failures.md F24); {STEP_AGAIN * 1e12:.6g} ps in the
* second run of a deck that stopped so all the same (F48)
.tran 200p {stop_ns:.6g}n 0 {step * 1e12:.6g}p
"""


def rising(t, v, level, after=0.0):
    """Time of the first rising crossing of level after the given time (edges.crossing on that part)."""
    keep = t >= after
    return crossing(t[keep], v[keep], level, "rise", 1)


def _run(name, trim_s, trim_p, vdd, delays, options=""):
    """Run one slice deck and read its raw file. A deck that stops with 'Timestep too small' is run once more,
    the same deck with the step limit STEP_AGAIN, and says so on standard output (F48); any other error, or a
    second stop, raises."""
    def run(step):
        text = body(trim_s, trim_p, vdd, delays, options=options, step=step)
        spicerun.run(name, spicerun.deck(f"clivern slice: {name}", text, levels=()), raw=name + ".raw")
    try:
        run(STEP)
    except spicerun.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"note: {name} stopped on ngspice's time-step floor at a {STEP * 1e12:.0f} ps step limit; "
              f"run again at {STEP_AGAIN * 1e12:.0f} ps", flush=True)
        run(STEP_AGAIN)
    return spicerun.read_raw(spicerun.environment()[2] / (name + ".raw"))


def stage_delays(trim_s, trim_p, vdd, options="", tag=""):
    """(t1, t2, flip) in seconds: the stage under test's delays with stop launched TAPS late, and the
    launch delay at which its arbiter's pins would see the skew TSU (the bisection's first guess)."""
    raw = _run(f"{tag}taps_{trim_s}_{trim_p}", trim_s, trim_p, vdd, [TAPS], options)
    t, half = raw["time"], vdd / 2
    times = {node: rising(t, raw[f"v({node})"], half) for node in ("s1", "s2", "p1", "p2")}
    return times["s2"] - times["s1"], times["p2"] - times["p1"], TAPS - (times["p2"] - times["s2"]) + TSU


def _decisions(raw, vdd, conversions):
    """For each conversion: (pin skew tp_2 - ts_2, q_2 at the end of the high phase as 0/1, settle time of q_2)."""
    t, half = raw["time"], vdd / 2
    found = []
    for n in range(conversions):
        begin, end = n * PERIOD, n * PERIOD + LAUNCH + PERIOD / 2 - 0.1e-9
        ts = rising(t, raw["v(s2)"], half, begin)
        tp = rising(t, raw["v(p2)"], half, begin)
        window = (t >= tp) & (t <= end)
        q = raw["v(q2)"][window]
        final = q[-1]
        if 0.1 * vdd < final < 0.9 * vdd:
            raise spicerun.SimulationError(f"q_2 is {final:.3f} V at the end of conversion {n}: never resolved")
        outside = np.abs(q - (vdd if final > half else 0)) > 0.1 * vdd
        settle = t[window][np.nonzero(outside)[0][-1] + 1] - tp if outside.any() else 0.0
        found.append((tp - ts, int(final > half), settle))
    return found


def thresholds(trim_s, trim_p, vdd, guess=0.0, tolerance=0.012e-12, spans=(8e-12, 64e-12, 256e-12), options="",
               tag=""):
    """Bisect the launch delay at which q_2 flips, after a previous 0 and after a previous 1.

    The bracket is guess +- span, from the first of spans that holds both flips: a near guess costs
    few steps, and a bracket that misses a flip is widened. Bisection ends when the bracket is narrower
    than tolerance (0.012 ps, as the first cut's 200 ps bracket in 14 steps: the resolution row is taken
    at the last trials, so a wider tolerance would ease it). Returns {'after0', 'after1'}: the pin skews (s) at the flip, and {'resolve0',
    'resolve1'}: the settle time (s) of q_2 at the last trials either side of the flip. options: more lines
    for every trial deck (body's options); tag: a prefix of their names.
    """
    for span in spans:
        found = _bisect(trim_s, trim_p, vdd, guess, span, math.ceil(math.log2(2 * span / tolerance)), options, tag)
        if found:
            return found
    raise spicerun.SimulationError(f"the bisection never saw both decisions within +-{spans[-1] * 1e12:.0f} ps of its guess")


def _bisect(trim_s, trim_p, vdd, guess, span, steps, options="", tag=""):
    """One bisection over guess +- span; None when the flip after a 0 or after a 1 lies outside it."""
    low, high = [guess - span] * 2, [guess + span] * 2
    skew = {0: {}, 1: {}}
    for step in range(steps):
        trial = [(lo + hi) / 2 for lo, hi in zip(low, high)]
        raw = _run(f"{tag}bisect_{span * 1e12:.0f}ps_{step}", trim_s, trim_p, vdd, [-200e-12, trial[0], 200e-12, trial[1]],
                   options)
        result = _decisions(raw, vdd, 4)
        if result[0][1] != 0 or result[2][1] != 1:
            raise spicerun.SimulationError("the clear decisions of the slice came out wrong: the arbiter does not work")
        for side, (pin_skew, bit, settle) in enumerate((result[1], result[3])):
            if bit:
                high[side] = trial[side]
            else:
                low[side] = trial[side]
            skew[side][bit] = (pin_skew, settle)
    if any(len(skew[side]) < 2 for side in (0, 1)):
        return None
    found = {}
    for side in (0, 1):
        (skew0, settle0), (skew1, settle1) = skew[side][0], skew[side][1]
        found[f"after{side}"] = (skew0 + skew1) / 2
        found[f"resolve{side}"] = max(settle0, settle1)
    return found
