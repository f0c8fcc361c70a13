"""The model's parameters, measured by block benches at the sign-off's corner and mismatch sample (R9: never
from the array's LSB). Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (clivern.spicerun.deck), so
the stages are the drawn vdl_stage's extraction. ngspice draws a sample's mismatch in the order of a deck's
devices: decks of one structure (the same circuit, other source values) hold the same draw, which the trim
curves and the arbiters' bisection rely on, as the arb bench's bisection does.

a. Trim curves (trim_curves): the three-stage slice of clivern.slice, stop 1000 ps after start (D first),
       t1(c) = ts_2 - ts_1,   t2(c) = tp_2 - tp_1      at trim_s = trim_p = c, c = 0..15
   one deck a code (clivern.trim.curves, at chgtol 1e-16 C), WORKERS at a time (four unless
   CLIVERN_MODEL_WORKERS says). In a sample run they are one instance's curves.
b. Stage mismatch (stage_sigma): the 40 stages of one array transient (tdc_core, the trim search's array
   check) at the model's pair, stop 1000 ps late; the stage differences d_k = (ts_k - ts_k-1) - (tp_k - tp_k-1)
   for k = 2..40, less their straight-line fit along the array (BOW_ORDER: the bias lines' drift as edges pass
   and the rails' drop are the same in every instance: not mismatch), give sigma_stage = their standard
   deviation (37 degrees of freedom). The same transient gives the array's LSB
   (levels ts_k - tp_k, end to end) for the row model_agreement, and the bow: the fit's running sum less its
   end-point line, the array's own systematic tap-time INL with the rails counted (the array bench's figure).
c. Arbiter offsets (arbiter_offsets): the sigma between the arbiters of one chip on one bias, the one that DNL
   sees (review W3): ARBITERS independent slices in one deck at the chip's pair, each a stage under test
   driven by smooth edges (a sum of logistic steps written with tanh, 35 ps from 10 to 90%: no breakpoints) and loaded by a
   second stage, its q by the encoder's first cell, on ideal bias lines at the bias's operating point. Each
   transient holds four conversions a slice, as the arb bench's: a clear 0 (stop 200 ps early), the trial
   after a 0, a clear 1 (stop 200 ps late), the trial after a 1. ROUNDS transients bisect every slice's two
   launch delays side by side from guess + SHIFT +- SPAN (a slice whose flip lies outside it, ROUNDS + 2 more
   from guess + SHIFT +- WIDE); the offset is the pin skew tp - ts at the stage's outputs
   (the arbiter's D and CLK), the mean of the two trials that close each bracket (final bracket SPAN*2/2^ROUNDS).
d. Chain gain (bias_gains): BIASES tdc_bias instances at the pair in one operating point, each instance's
   line voltages less their mean over the instances, turned into t1 and t2 errors by the slopes that the
   bias_mismatch bench uses (measured at tt, 8/8: the lines' slopes at other corners are not measured here):
       g1 = (-0.0315 dv_vbn_s + 0.1815 dv_vbp_s) / t1(cs),   g2 = (-0.0435 dv_vbn_p + 0.0365 dv_vbp_p) / t2(cp)
   in ps and mV. A gain error moves a whole chain, so against the end-point line it shows only through the
   trim's choice.
e. Systematic threshold pattern (review W4): p_k = bow_k + lead_k, the same in every instance. The bow is the
   nominal run's alone: in a sample run the array transient is one instance, whose straight-line fit holds its own
   mismatch's trend (about 0.25 LSB of INL at tt, as sigma_stage predicts), which the e_k draw again in every
   instance; there p_k = lead_k, and bow_inl_lsb prints that instance's fit (docs/failures.md F42). In conversion
   the stages below a decision run with the other chain's edge close behind, a stage m below stage k at the
   lead tsu + m LSB (pin skew tp - ts), where the tap times saw it 1000 ps away. On the slice at the pair (the
   lead bench's method, benches/lead.py), LEAD_DECKS decks convert at the leads tsu + m LSB, m in LEAD_STAGES,
   and once with the stop 1000 ps late; D(L) = (t1(L) - t1_far) - (t2(L) - t2_far) of the stage under test, and
       lead_k = sum_{m = 0..k-1} D(tsu + m LSB)       (interpolated between the measured m)
   the shift of T_k from its tap-time value (a slower start cell moves T_k up). tsu: the arbiters' mean
   threshold (c) in a sample run, slice.TSU in a nominal one.
A nominal run (no mismatch) measures (a), the array and (e); its sigmas are zero by construction.
"""

import json
import os

import numpy as np

from clivern import slice as slice_, spicerun, trim

ARBITERS = 24                 # independent arbiters: sigma known to +-15% (one sigma, 1/sqrt(2(n-1))), where 12 gave
                              # +-21%; one deck, as two decks of one structure would hold the same draw. 48 slices
                              # (+-10%) took 97 to 121 s a round at tt and the model 35.2 core-minutes for nominal and
                              # two samples there, twice the 12 slices' 17.7 at ff_cold; 24 take 40 to 58 s a round and
                              # 24.5 core-minutes for the three at tt, 23.9 at ss_cold (docs/failures.md F42)
ROUNDS = 6
SPAN = 12e-12                 # first bracket about the guess (tt's setup time): final bracket 0.375 ps
STEP_LIMITS = (50e-12, 20e-12)  # the arbiter deck's step limit, and a smaller one where Newton fails ('Timestep too small')
WIDE = 4 * SPAN               # the second bracket, for a slice whose flip lies outside the first: the same final bracket
SHIFT = -6.5e-12              # the brackets' middle from the guess: in the ten sample runs of the clean-clone run at
                              # 9017b05 the 24 slices' flips lay 4.7 to 8.7 ps below the guess on average, down to 11.6
                              # ps below it, so two runs spent 8 wide rounds on a flip outside guess +- SPAN (F49; why
                              # the guess sits high was not looked into: it sets where the bisection starts, no figure)
PERIOD = 4e-9                 # one slice conversion: 2 ns high (a near tie resolves within 1 ns at ss_cold)
LAUNCH = 0.3e-9
TAU = 8e-12                   # logistic edge: 10-90% = 4.39 tau = 35 ps, as a starved cell's output
BIASES = 40
BOW_ORDER = 1                 # the stage differences' systematic part along the array: a straight line, so the bow
                              # is a parabola (nominal tt, 10/9: its INL 0.049 LSB against the taps' own 0.087, the rest
                              # stage-to-stage steps of 0.16 ps sd, the simulator's; orders 2 to 4 gave 0.050 to 0.061)
LEAD_STAGES = list(range(16)) + [17, 20, 24, 29, 34, 39]   # m: the lead tsu + m lsb of a stage m below the decision
LEAD_DECKS = 2                # side by side, each with its own far reference
WORKERS = int(os.environ.get("CLIVERN_MODEL_WORKERS", "4"))   # decks at once (trim curves, lead decks); a shared
                                                               # machine or a sign-off run at -j N may ask fewer
LEAD_OPTIONS = ".options chgtol=1e-15"   # edge times within 0.05 ps deck to deck (docs/failures.md F21; lead bench)
SLOPES = {"vbn_s": -0.0315, "vbp_s": 0.1815, "vbn_p": -0.0435, "vbp_p": 0.0365}   # ps of t1 (s lines) or t2 (p lines) per mV
LINES = ("vbn_s", "vbp_s", "vbn_p", "vbp_p")
# The trim curves' decks run at chgtol 1e-16 C (clivern.trim.CURVES): at the project's 1e-14 C the slice's stage
# read 3.7% below the array's at ss_cold (11.99 against 12.44 ps at the model's pair; with 1e-16, 12.07 against
# 12.03 ps at the pair it then chose), the simulator's error of docs/failures.md F21 (docs/failures.md F26)


def sampled():
    """True in a mismatch-sample run of the sign-off (SIGNOFF_SEED set), False in the nominal run."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def trim_curves(vdd):
    """t1, t2 (16 codes each, s) from the slice, one deck a code, WORKERS at a time (the trim search's curves)."""
    return trim.curves(vdd, workers=WORKERS)


def array_run(pair, vdd):
    """(array LSB, sigma_stage, bow, levels) from one array transient at the pair (see the docstring, b and e):
    the LSB and sigma_stage in s, bow the 40 tap-time levels' systematic part less its end-point line (s),
    levels the tap-time levels ts_k - tp_k themselves (s)."""
    ts, tp = trim.array_taps(*pair, vdd)
    return (*array_figures(ts - tp), ts - tp)


def chip_pair(t1, t2, pair, levels):
    """The pair that this run's chip takes, as the circuit's trim search does (clivern.trim.choose_pair away from
    tt): each pair's LSB predicted from the array's levels measured at `pair` and the slice curves' differences;
    and that predicted array LSB (s)."""
    chosen = trim.choose_pair(t1, t2, False, levels, pair)
    lsb = (levels[-1] - levels[0]) / (trim.STAGES - 1)
    return (int(chosen[0]), int(chosen[1])), float(lsb + (t1[chosen[0]] - t2[chosen[1]]) - (t1[pair[0]] - t2[pair[1]]))


def array_figures(levels):
    """(LSB, sigma_stage, bow) of the tap-time levels ts_k - tp_k (s), k = 1..40: see array_run."""
    lsb = (levels[-1] - levels[0]) / (trim.STAGES - 1)
    d = np.diff(levels)
    k = np.arange(d.size)
    smooth = np.polyval(np.polyfit(k, d, BOW_ORDER), k)
    residual = d - smooth
    trend = np.concatenate([[0.0], np.cumsum(smooth)])
    bow = trend - trend[-1] * np.arange(trim.STAGES) / (trim.STAGES - 1)
    return float(lsb), float(np.sqrt(np.sum(residual ** 2) / (d.size - BOW_ORDER - 1))), bow


def lead_shift(pair, vdd, tsu, lsb):
    """The lead part of the systematic pattern (see the docstring, e): (shift, leads, dt) with shift[k-1] =
    sum_{m < k} D(tsu + m lsb) (s, k = 1..40) and D = dt1 - dt2 measured at each lead of leads (s)."""
    far = _lead_deck("lead_far", pair, vdd, [slice_.TAPS])[0]
    flip = slice_.TAPS - far[0] + tsu             # the launch that puts the stage under test's pin skew at tsu
    groups = [LEAD_STAGES[n::LEAD_DECKS] for n in range(LEAD_DECKS)]
    jobs = []
    for n, group in enumerate(groups):
        delays = [flip + m * lsb for m in group] + [slice_.TAPS]
        body = slice_.body(*pair, vdd, delays, options=LEAD_OPTIONS)
        jobs.append((f"lead_{n}", spicerun.deck(f"clivern model: cell delays against the lead, deck {n}", body,
                                                 levels=()), f"lead_{n}.raw"))
    spicerun.run_many(jobs, minutes=20, workers=min(WORKERS, LEAD_DECKS))
    found = []
    for (name, _, raw_name), group in zip(jobs, groups):
        rows = _lead_rows(spicerun.read_raw(spicerun.environment()[2] / raw_name), vdd, len(group) + 1)
        lead_ref, t1_ref, t2_ref = rows[-1]
        found += [(lead, (t1 - t1_ref) - (t2 - t2_ref)) for lead, t1, t2 in rows[:-1]]
    found.sort()
    leads, dt = np.array([f[0] for f in found]), np.array([f[1] for f in found])
    m = np.arange(trim.STAGES)
    per_lead = np.interp(tsu + m * lsb, leads, dt)
    return np.cumsum(per_lead), leads, dt


def _lead_deck(name, pair, vdd, delays):
    body = slice_.body(*pair, vdd, delays, options=LEAD_OPTIONS)
    spicerun.run(name, spicerun.deck(f"clivern model: {name}", body, levels=()), raw=name + ".raw")
    return _lead_rows(spicerun.read_raw(spicerun.environment()[2] / (name + ".raw")), vdd, len(delays))


def _lead_rows(raw, vdd, conversions):
    """[(lead tp_2 - ts_2, t1 = ts_2 - ts_1, t2 = tp_2 - tp_1)] of each conversion of a slice deck (s)."""
    t, half, rows = raw["time"], vdd / 2, []
    for n in range(conversions):
        edge = {node: slice_.rising(t, raw[f"v({node})"], half, n * slice_.PERIOD) for node in ("s1", "s2", "p1", "p2")}
        rows.append((edge["p2"] - edge["s2"], edge["s2"] - edge["s1"], edge["p2"] - edge["p1"]))
    return rows


def _edges(rises, falls, vdd):
    """A B-source expression: vdd times a sum of logistic steps up at rises and down at falls."""
    step = lambda t: f"tanh((time-{t:.15g})/{2 * TAU:g})"      # logistic = (1 + tanh(x / 2)) / 2, no overflow
    up = "+".join(step(t) for t in rises)
    down = "".join(f"-{step(t)}" for t in falls)
    return f"{vdd / 2}*({len(rises) - len(falls)}+{up}{down})"


def arbiter_deck(vdd, lines, rest, delays, step=50e-12):
    """ARBITERS slices, each with its four conversions' launch delays (delays[j], s)."""
    starts = [n * PERIOD + LAUNCH for n in range(4)]
    falls = [t + PERIOD / 2 for t in starts]
    parts = [f"vvdda vdda 0 {vdd}", f"vvddd vddd 0 {vdd}"] + [f"v{line} {line} 0 {lines[line]:.9g}" for line in LINES]
    saved = []
    for j, launch in enumerate(delays):
        parts += [f"bs_{j} si_{j} 0 v={_edges(starts, falls, vdd)}",
                  f"bp_{j} pi_{j} 0 v={_edges([t + d for t, d in zip(starts, launch)], falls, vdd)}",
                  f"xa_{j} si_{j} pi_{j} s_{j} p_{j} q_{j} vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage",
                  f"xl_{j} s_{j} p_{j} so_{j} po_{j} ql_{j} vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage",
                  f"xb_{j} qb_{j} q_{j} vddd 0 sg13g2_buf_1"]
        saved += [f"v(s_{j})", f"v(p_{j})", f"v(q_{j})"]
    # 40 stages' keepers do not settle by themselves (as the array's: clivern.trim.nodesets): each starts from
    # the operating point of one stage with both inputs low
    parts += [f".nodeset v({stage}_{j}.{node})={value}" for j in range(len(delays)) for stage in ("xa", "xl")
              for node, value in rest.items()]
    # a 50 ps step limit (20 ps where that fails too: STEP_LIMITS): in the quiet half-periods the step grew past
    # 100 ps and Newton then failed at a keeper's node ('Timestep too small', as in docs/failures.md F24)
    # KLU in place of Sparse 1.3: faster on this deck with the same pin skews in a comparison at 4ffebe4 whose
    # outputs were lost (not rerun)
    parts += [".options klu", f".save {' '.join(saved)}", f".tran 200p {4 * PERIOD * 1e9:.6g}n 0 {step * 1e12:.6g}p"]
    return "\n".join(parts)


def _decisions(raw, vdd, j):
    """[(pin skew tp - ts, bit)] of slice j's four conversions; an unresolved q raises."""
    t, half, found = raw["time"], vdd / 2, []
    for n in range(4):
        begin, end = n * PERIOD, n * PERIOD + LAUNCH + PERIOD / 2 - 0.05e-9
        ts = slice_.rising(t, raw[f"v(s_{j})"], half, begin)
        tp = slice_.rising(t, raw[f"v(p_{j})"], half, begin)
        q = float(np.interp(end, t, raw[f"v(q_{j})"]))
        if 0.1 * vdd < q < 0.9 * vdd:
            raise spicerun.SimulationError(f"arbiter slice {j}: q is {q:.3f} V at the end of conversion {n}: never resolved")
        found.append((tp - ts, int(q > half)))
    return found


def arbiter_offsets(pair, vdd, guess):
    """(after0, after1): each slice's threshold pin skew (s) after a previous 0 and after a previous 1.

    Every slice is bisected over guess + SHIFT +- SPAN; a slice whose flip lies outside that bracket (a far
    sample) is bisected again over guess + SHIFT +- WIDE, in ROUNDS + 2 more transients (the same final
    bracket). A flip outside the wide bracket too raises."""
    lines = {name: value for name, value in slice_.bias_point(*pair, vdd).items() if name in LINES}
    rest = trim.nodesets(*pair, vdd, core=None)
    guess = guess + SHIFT
    seen = [[{}, {}] for _ in range(ARBITERS)]
    low, high = np.full((ARBITERS, 2), guess - SPAN), np.full((ARBITERS, 2), guess + SPAN)
    _bisect(pair, vdd, lines, rest, low, high, seen, range(ROUNDS), "")
    missed = [(j, side) for j in range(ARBITERS) for side in (0, 1) if len(seen[j][side]) < 2]
    if missed:
        for j, side in missed:
            low[j, side], high[j, side], seen[j][side] = guess - WIDE, guess + WIDE, {}
        _bisect(pair, vdd, lines, rest, low, high, seen, range(ROUNDS + 2), "wide_", only=set(missed))
    for j in range(ARBITERS):
        for side in (0, 1):
            if len(seen[j][side]) < 2:
                raise spicerun.SimulationError(f"arbiter slice {j}: no flip within +-{WIDE * 1e12:.0f} ps of the bracket's middle")
    after = np.array([[(seen[j][side][0] + seen[j][side][1]) / 2 for side in (0, 1)] for j in range(ARBITERS)])
    return after[:, 0], after[:, 1]


def _bisect(pair, vdd, lines, rest, low, high, seen, rounds, tag, only=None):
    """Bisection rounds over every slice's two brackets side by side; only the (slice, side) pairs in `only`
    (all when None) move their brackets and record the skews they see."""
    for step in rounds:
        trial = (low + high) / 2
        delays = [(-200e-12, trial[j, 0], 200e-12, trial[j, 1]) for j in range(ARBITERS)]
        name = f"arbiters_{tag}{step}"
        for limit in STEP_LIMITS:
            deck = spicerun.deck(f"clivern model: arbiter slices, round {tag}{step}",
                                 arbiter_deck(vdd, lines, rest, delays, limit), levels=())
            try:
                spicerun.run(name, deck, raw=name + ".raw", minutes=20)
                break
            except spicerun.SimulationError as error:
                # the same deck (the same draw) with a smaller step limit; any other error, or the last
                # limit's, stops the run
                if "Timestep too small" not in str(error) or limit == STEP_LIMITS[-1]:
                    raise
        raw = spicerun.read_raw(spicerun.environment()[2] / (name + ".raw"))
        for j in range(ARBITERS):
            result = _decisions(raw, vdd, j)
            if result[0][1] != 0 or result[2][1] != 1:
                raise spicerun.SimulationError(f"arbiter slice {j}: the clear decisions came out wrong")
            for side, (skew, bit) in enumerate((result[1], result[3])):
                if only is None or (j, side) in only:
                    (high if bit else low)[j, side] = trial[j, side]
                    seen[j][side][bit] = skew


def bias_gains(pair, vdd, t1, t2):
    """(g1, g2): relative chain gain errors of BIASES independent bias instances at the pair."""
    parts = [f"vvdda vdda 0 {vdd}", spicerun.trim_sources(*pair, vdd)]
    for j in range(BIASES):
        parts += [f"iiref_{j} vdda iref_{j} dc 10u",
                  f"xbias_{j} iref_{j} {spicerun.trim_pins()} vbn_s_{j} vbp_s_{j} vbn_p_{j} vbp_p_{j} vdda 0 tdc_bias"]
    def own(node, j):
        """A node of the lone bias's operating point as instance j names it: iref_j, xbias_j.*, vbn_s_j ..."""
        return f"xbias_{j}.{node[len('xbias.'):]}" if node.startswith("xbias.") else f"{node}_{j}"
    rest = slice_.bias_point(*pair, vdd)
    parts += [f".nodeset v({own(node, j)})={value}" for j in range(BIASES) for node, value in rest.items()]
    found = spicerun.operating_point("bias_instances", "\n".join(parts))
    volts = {line: np.array([found[f"{line}_{j}"] for j in range(BIASES)]) for line in LINES}
    dv = {line: (volts[line] - volts[line].mean()) * 1e3 for line in LINES}                  # mV
    t1_err = (SLOPES["vbn_s"] * dv["vbn_s"] + SLOPES["vbp_s"] * dv["vbp_s"]) * 1e-12
    t2_err = (SLOPES["vbn_p"] * dv["vbn_p"] + SLOPES["vbp_p"] * dv["vbp_p"]) * 1e-12
    return t1_err / t1[pair[0]], t2_err / t2[pair[1]]


def write(path, **params):
    """The parameter file that model.equations reads (lists of floats, s or relative)."""
    path.write_text(json.dumps({key: np.asarray(value, dtype=float).tolist() for key, value in params.items()}, indent=1))
