"""DNL and INL of the converter from its transition levels, against the end-point line.

The transition level T_k (k = 1..N) is the input interval at which the code steps from
k-1 to k. With the end-point line through T_1 and T_N:

    LSB    = (T_N - T_1) / (N - 1)
    DNL_k  = (T_{k+1} - T_k) / LSB - 1                  k = 1..N-1 (the width of code k)
    INL_k  = (T_k - (T_1 + (k - 1) * LSB)) / LSB        k = 1..N   (INL_1 = INL_N = 0)

Arrays are 0-based: dnl(...)[i] is DNL of code k = i + 1, inl(...)[i] is INL at T_{i+1}.

A missing code (a code that no input produces) has no width: its two transition levels
coincide, or come in the wrong order. Such thresholds raise :class:`MissingCodeError`
(a ``ValueError`` naming the code); no function here reports DNL = -1 for it.
Empty input, fewer than 3 thresholds, and NaN raise ``ValueError`` too.
"""

from __future__ import annotations

import numpy as np


class MissingCodeError(ValueError):
    """Transition levels that do not increase: a code is missing (or the order is wrong)."""


def lsb(thresholds) -> float:
    """The measured LSB of the end-point line, (T_N - T_1) / (N - 1)."""
    T = _thresholds(thresholds)
    return float((T[-1] - T[0]) / (len(T) - 1))


def dnl(thresholds) -> np.ndarray:
    """DNL_k = (T_{k+1} - T_k) / LSB - 1 for k = 1..N-1, in LSB of the end-point line."""
    T = _thresholds(thresholds)
    width = np.diff(T)
    return width / lsb(T) - 1.0


def inl(thresholds) -> np.ndarray:
    """INL_k = (T_k - (T_1 + (k-1) LSB)) / LSB for k = 1..N, end-point line (INL_1 = INL_N = 0)."""
    T = _thresholds(thresholds)
    step = lsb(T)
    k = np.arange(1, len(T) + 1)
    line = T[0] + (k - 1) * step
    return (T - line) / step


def thresholds_from_ramp(x, codes, top: int | None = None) -> np.ndarray:
    """Transition levels T_1..T_top from a ramp: inputs ``x`` (increasing) and the code at each.

    T_k is the midpoint between the last input whose code is below k and the first input
    whose code is k or more. The ramp must start below code 1, reach ``top`` (default:
    its highest code), and never step down. A code skipped between two inputs gives two
    coinciding levels, a missing code, and raises MissingCodeError.
    """
    x = np.asarray(x, dtype=float)
    c = np.asarray(codes)
    if x.ndim != 1 or c.shape != x.shape:
        raise ValueError(f"inputs and codes differ in shape: {x.shape} and {c.shape}")
    if len(x) < 2:
        raise ValueError(f"a ramp needs at least 2 points, this one has {len(x)}")
    if not np.all(np.isfinite(x)):
        raise ValueError("an input of the ramp is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("the ramp's inputs must increase")
    if not np.issubdtype(c.dtype, np.integer):
        cf = c.astype(float)
        if not np.all(np.isfinite(cf)) or np.any(cf != np.round(cf)):
            raise ValueError("codes must be whole numbers")
        c = cf.astype(int)
    if np.any(np.diff(c) < 0):
        i = int(np.flatnonzero(np.diff(c) < 0)[0])
        raise ValueError(f"the code steps down from {c[i]} to {c[i + 1]} at input {x[i + 1]:.6g}")
    if top is None:
        top = int(c[-1])
    if c[0] > 0:
        raise ValueError(f"the ramp starts at code {c[0]}: the levels of codes 1..{c[0]} are not in it")
    if c[-1] < top:
        raise ValueError(f"the ramp ends at code {c[-1]}: the levels of codes {c[-1] + 1}..{top} are not in it")

    k = np.arange(1, top + 1)
    first = np.searchsorted(c, k, side="left")  # first input with code >= k (c never steps down)
    T = (x[first - 1] + x[first]) / 2.0
    _increasing(T)
    return T


def worst(values) -> tuple[float, int]:
    """The value of largest magnitude, with its sign, and its index (the first, on a tie)."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) == 0:
        raise ValueError("worst() needs a non-empty 1-D array")
    if np.any(np.isnan(v)):
        raise ValueError("worst() got a NaN")
    i = int(np.argmax(np.abs(v)))
    return float(v[i]), i


def worst_dnl(thresholds) -> tuple[float, int]:
    """The worst DNL and the code k it belongs to (k = 1..N-1)."""
    value, i = worst(dnl(thresholds))
    return value, i + 1


def worst_inl(thresholds) -> tuple[float, int]:
    """The worst INL and the transition k it belongs to (k = 1..N)."""
    value, i = worst(inl(thresholds))
    return value, i + 1


def _thresholds(thresholds) -> np.ndarray:
    T = np.asarray(thresholds, dtype=float)
    if T.ndim != 1:
        raise ValueError(f"thresholds must be a 1-D array, not of shape {T.shape}")
    if len(T) < 3:
        raise ValueError(f"{len(T)} thresholds; DNL and INL need at least 3")
    if np.any(np.isnan(T)):
        raise ValueError(f"threshold T_{int(np.flatnonzero(np.isnan(T))[0]) + 1} is NaN")
    if not np.all(np.isfinite(T)):
        raise ValueError("a threshold is infinite")
    _increasing(T)
    return T


def _increasing(T: np.ndarray) -> None:
    bad = np.flatnonzero(np.diff(T) <= 0)
    if len(bad):
        k = int(bad[0]) + 1
        raise MissingCodeError(
            f"thresholds do not increase: T_{k + 1} = {T[k]:.6g} <= T_{k} = {T[k - 1]:.6g}, "
            f"so code {k} has no width (missing code)"
        )
