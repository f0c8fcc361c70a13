"""The model's equations: instances of the converter drawn from measured parameters, trimmed as the circuit
is, and their DNL and INL against the end-point line (architecture, Model).

For instance i, stage k = 1..40, at the trim pair c = (cs, cp):

    t1_k - t2_k = t1(cs) (1 + g1) - t2(cp) (1 + g2) + e_k           e_k ~ N(0, sigma_stage)
    T_k         = sum_{j <= k} (t1_j - t2_j) + T0 + o_k + p_k        o_k the arbiter's offset less its mean
    LSB         = (T_40 - T_1) / 39,   DNL_k = (T_{k+1} - T_k) / LSB - 1,   INL_k = (T_k - T_1) / LSB - (k - 1)

(g1, g2) is the chain gain error of the bias's mismatch, drawn with its measured covariance; T0 a constant
that moves every threshold alike (the input buffer's lead less the mean setup time), so it touches neither
DNL nor end-point INL. p_k is the converter's systematic threshold pattern, the same in every instance
(architecture, Model; review W4): the shift that the other chain's nearby edge makes in conversion, summed over
the stages below the decision, plus the array's own bow of its tap-time thresholds with the rails counted
where a run can tell it from mismatch, the nominal run (model/blocks.py, e). It enters after the trim: the circuit trims on tap times (stop 1000 ps late), which do
not see the lead part, and the bow has no end-point slope. Each arbiter has two offsets, after a previous 0 and after a previous 1 (the arbiter
hysteresis case of the plan's second review): drawn as one bivariate normal with the measured means, sigmas
and correlation of the pairs. An ascending sweep meets every threshold with its arbiter last at 0, a
descending one with it last at 1; an instance counts as good only if both sweeps hold.

Trim, as the circuit is: the pair (cs, cp), codes 0..15, whose measured array LSB (the instance's own
thresholds, after a 0) lies nearest 12 ps. The instance's gain errors and its e_k and o_k all enter that
LSB, as they enter the array check of the circuit.

Yields: dnl_yield = share of instances with every |DNL| < 1 LSB; inl_yield: every |INL| <= 2 LSB;
inl1_yield: every |INL| <= 1 LSB. Thresholds out of order (a missing code) give DNL <= -1: a failure.
Shares of sigma_DNL: the variance of DNL over all instances and codes with one contributor alone (cells,
arbiters, bias), each over their sum.
"""

import json
from pathlib import Path

import numpy as np

from clivern import trim as trim_search

LSB = 12e-12
STAGES = 40
CODES = 16
INSTANCES = 1000
SEED = 20261223

KEYS = ("t1", "t2", "sigma_stage", "offsets_after0", "offsets_after1", "gain1", "gain2", "pattern")


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or incomplete."""


def read_parameters(path):
    """The measured parameters (model/params.py writes them): t1, t2 (16 trim codes, s), sigma_stage (s),
    offsets_after0 and offsets_after1 (the same arbiters' thresholds, s), gain1 and gain2 (the chains'
    relative gain errors of independent bias instances), pattern (p_k, 40 stages, s). Fails on a missing file,
    a key, a wrong length, or a value that is not a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        found = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file: {error}") from None
    if not isinstance(found, dict):
        raise ParameterError(f"{path}: not a parameter file: no table of parameters")
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    params = {}
    for key in KEYS:
        try:
            value = np.asarray(found[key], dtype=float)
        except (TypeError, ValueError):
            raise ParameterError(f"{path}: {key} is not a number or a list of numbers") from None
        if not np.all(np.isfinite(value)):
            raise ParameterError(f"{path}: {key} holds a value that is not finite")
        params[key] = value
    for key in ("t1", "t2"):
        if params[key].shape != (CODES,):
            raise ParameterError(f"{path}: {key} has {params[key].size} values, not one for each of {CODES} trim codes")
    if params["pattern"].shape != (STAGES,):
        raise ParameterError(f"{path}: pattern has {params['pattern'].size} values, not one for each of {STAGES} stages")
    if params["sigma_stage"].shape != () or params["sigma_stage"] < 0:
        raise ParameterError(f"{path}: sigma_stage is not one number >= 0")
    for first, second in (("offsets_after0", "offsets_after1"), ("gain1", "gain2")):
        if params[first].ndim != 1 or params[first].shape != params[second].shape or params[first].size < 2:
            raise ParameterError(f"{path}: {first} and {second} are not two lists of the same length (2 or more)")
    return params


def _pair_draw(rng, a, b, n):
    """n x 2 draws of a bivariate normal with the sample means and covariance of the pairs (a_j, b_j)."""
    mean = np.array([a.mean(), b.mean()])
    cov = np.cov(np.vstack([a, b]))
    if not np.any(cov):
        return np.broadcast_to(mean, (n, 2)).copy()
    return rng.multivariate_normal(mean, cov, size=n, method="eigh")


def draw(params, instances=INSTANCES, seed=SEED, cells=True, arbiters=True, bias=True):
    """The random parts of each instance: e (instances x 40, s), o0 and o1 (instances x 40, s, mean removed),
    g (instances x 2). A contributor switched off is drawn as zero."""
    rng = np.random.default_rng(seed)
    e = rng.standard_normal((instances, STAGES)) * float(params["sigma_stage"])
    o = _pair_draw(rng, params["offsets_after0"], params["offsets_after1"], instances * STAGES)
    o = o.reshape(instances, STAGES, 2) - np.array([params["offsets_after0"].mean()] * 2)
    g = _pair_draw(rng, params["gain1"], params["gain2"], instances) - np.array([params["gain1"].mean(),
                                                                                  params["gain2"].mean()])
    return {"e": e if cells else np.zeros_like(e), "o0": o[..., 0] if arbiters else np.zeros_like(o[..., 0]),
            "o1": o[..., 1] if arbiters else np.zeros_like(o[..., 1]), "g": g if bias else np.zeros_like(g)}


def thresholds(step, e, offsets):
    """T_k (instances x 40, s) from each instance's mean stage difference `step` (instances,), e and offsets;
    T0 = step / 2 - step, so a perfect instance has T_k = (k - 1/2) step."""
    step = np.asarray(step, dtype=float)[:, None]
    delays = step + e
    return np.cumsum(delays, axis=1) - step / 2 + offsets


def trim(params, parts):
    """Each instance's pair (cs, cp) as the circuit chooses it, and its stage step t1(cs)(1+g1) - t2(cp)(1+g2)."""
    t1, t2, g = params["t1"], params["t2"], parts["g"]
    # steps[i, cs, cp] for every pair; the instance's measured LSB adds its own e and o over the array
    steps = t1[None, :, None] * (1 + g[:, 0, None, None]) - t2[None, None, :] * (1 + g[:, 1, None, None])
    extra = (parts["e"][:, 1:].sum(axis=1) + parts["o0"][:, -1] - parts["o0"][:, 0]) / (STAGES - 1)
    nearness = np.abs(steps + extra[:, None, None] - LSB).reshape(len(g), -1)
    best = np.argmin(nearness, axis=1)
    cs, cp = np.divmod(best, CODES)
    return np.stack([cs, cp], axis=1), steps.reshape(len(g), -1)[np.arange(len(g)), best]


def linearity(T):
    """DNL (instances x 39) and INL (instances x 40), LSB, against each instance's end-point line."""
    lsb = (T[:, -1] - T[:, 0]) / (STAGES - 1)
    dnl = np.diff(T, axis=1) / lsb[:, None] - 1
    inl = (T - T[:, :1]) / lsb[:, None] - np.arange(STAGES)[None, :]
    return dnl, inl


def systematic_inl(pattern, lsb=LSB):
    """Largest |INL| (LSB) of a perfect instance whose thresholds carry the pattern p_k alone."""
    T = (np.arange(1, STAGES + 1) - 0.5) * lsb + np.asarray(pattern, dtype=float)
    return float(np.max(np.abs(linearity(T[None, :])[1])))


def evaluate(params, instances=INSTANCES, seed=SEED, pattern=True, **switches):
    """Instances drawn, trimmed, and judged: a dict of yields (%), the DNL and INL arrays of both sweeps,
    the pairs and steps, and the model's mean LSB at the nominal instance's pair. pattern=False leaves p_k out."""
    parts = draw(params, instances, seed, **switches)
    pairs, steps = trim(params, parts)
    p = params["pattern"][None, :] if pattern else 0.0
    rising = thresholds(steps, parts["e"], parts["o0"]) + p
    falling = thresholds(steps, parts["e"], parts["o1"]) + p
    dnl_up, inl_up = linearity(rising)
    dnl_down, inl_down = linearity(falling)
    worst_dnl = np.maximum(np.abs(dnl_up).max(axis=1), np.abs(dnl_down).max(axis=1))
    worst_inl = np.maximum(np.abs(inl_up).max(axis=1), np.abs(inl_down).max(axis=1))
    return {"dnl_yield_pct": 100.0 * np.mean(worst_dnl < 1.0),
            "inl_yield_pct": 100.0 * np.mean(worst_inl <= 2.0),
            "inl1_yield_pct": 100.0 * np.mean(worst_inl <= 1.0),
            "dnl": dnl_up, "inl": inl_up, "dnl_desc": dnl_down, "inl_desc": inl_down,
            "pairs": pairs, "steps": steps, "sigma_dnl": float(np.std(np.concatenate([dnl_up, dnl_down])))}


def shares(params, instances=INSTANCES, seed=SEED):
    """Each contributor's share (%) of the variance of DNL, from instances with that contributor alone (the
    systematic pattern left out: a share of the random variance)."""
    alone = {"cells": {"arbiters": False, "bias": False}, "arbiters": {"cells": False, "bias": False},
             "bias": {"cells": False, "arbiters": False}}
    variance = {name: evaluate(params, instances, seed, pattern=False, **off)["sigma_dnl"] ** 2
                for name, off in alone.items()}
    total = sum(variance.values())
    return {name: (100.0 * value / total if total > 0 else 0.0) for name, value in variance.items()}


def nominal_pair(params):
    """The pair nearest 12 ps of the measured curves alone (no drawn error; clivern.trim.choose_pair away from
    tt): the model's chosen trim, at which the extracted array is simulated, and the model's LSB there."""
    cs, cp = trim_search.choose_pair(params["t1"], params["t2"], typical=False)
    return (int(cs), int(cp)), float(params["t1"][cs] - params["t2"][cp])
