"""Edge timing from ngspice waveforms.

Waveforms come from ngspice's ``wrdata`` command, the one text format read here::

    .control
    tran 1p 5n
    wrdata start_stop.txt v(start) v(stop)
    .endc

``wrdata FILE v(a) v(b)`` writes one row for each time point, each vector with its own
scale in front of it: ``time v(a) time v(b)``, whitespace-separated, each row ended by a
newline. That is the layout :func:`read_wrdata` expects. After ``set wr_singlescale`` the
row is ``time v(a) v(b)``: say ``single_scale=True``. After ``set wr_vecnames`` the first
row holds the names; it is skipped. Give :func:`read_wrdata` the names in the order they
were given to ``wrdata``; a row with another number of columns raises.

A waveform that is cut short or garbled raises :class:`WaveformError` (a ``ValueError``)
saying what was wrong; no function here returns a number from such a record.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

LSB = 12e-12  # the converter's nominal step, s
TOP = 40  # the highest code (number of arbiter stages)


class WaveformError(ValueError):
    """A waveform record that is truncated, garbled, or lacks the edge asked for."""


def read_wrdata(
    path: str | Path, names: list[str] | tuple[str, ...], single_scale: bool = False
) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Read an ngspice ``wrdata`` file holding the vectors ``names``, in that order.

    Columns are ``time value`` pairs, one for each name (ngspice's default), or with
    ``single_scale=True`` one time column and then the values (``set wr_singlescale``).
    Returns ``(t, waves)``: the time array and a dict from each name to its values.
    """
    names = list(names)
    if not names:
        raise ValueError("read_wrdata needs the names of the vectors in the file")
    path = Path(path)
    text = path.read_text()
    if not text:
        raise WaveformError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the file ends mid-line (truncated record)")

    lines = text.splitlines()
    first = 0
    while first < len(lines) and lines[first].lstrip().startswith(("*", "#")):
        first += 1  # comment lines at the top, such as a generated file's note of its generator
    rows = [line.split() for line in lines]
    if first < len(rows) and rows[first] and not any(_is_number(field) for field in rows[first]):
        first += 1  # the header that 'set wr_vecnames' writes
    rows = rows[first:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows; a waveform needs at least 2")

    # time value time value ..., or time value value ... (wr_singlescale)
    width = 1 + len(names) if single_scale else 2 * len(names)

    table = np.empty((len(rows), width))
    for i, fields in enumerate(rows):
        line = first + i + 1
        if len(fields) != width:
            raise WaveformError(f"{path}: line {line} has {len(fields)} columns, expected {width}")
        for j, field in enumerate(fields):
            try:
                table[i, j] = float(field)
            except ValueError:
                raise WaveformError(f"{path}: line {line}, column {j + 1}: {field!r} is not a number") from None
    if not np.all(np.isfinite(table)):
        i, j = np.argwhere(~np.isfinite(table))[0]
        raise WaveformError(f"{path}: line {first + i + 1}, column {j + 1}: value is not finite")

    if not single_scale:
        t = table[:, 0]
        for n in range(1, len(names)):
            if not np.array_equal(table[:, 2 * n], t):
                raise WaveformError(f"{path}: the time column of {names[n]} differs from that of {names[0]}")
        values = [table[:, 2 * n + 1] for n in range(len(names))]
    else:
        t = table[:, 0]
        values = [table[:, 1 + n] for n in range(len(names))]
    _check_time(t, str(path))
    return t, dict(zip(names, values))


def crossing(t: np.ndarray, v: np.ndarray, level: float, edge: str = "rise", k: int = 1) -> float:
    """Time of the k-th rising (or falling) crossing of ``level`` (k = 1 is the first).

    A rising crossing lies between samples i-1 and i with v[i-1] < level <= v[i] (falling:
    v[i-1] > level >= v[i]); its time is linear interpolation between the two samples.
    """
    t, v = _as_waveform(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if k < 1:
        raise ValueError(f"k counts crossings from 1, not {k}")
    if not math.isfinite(level):
        raise ValueError(f"level must be a finite number, not {level}")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    if len(hits) < k:
        raise WaveformError(
            f"the record (to t = {t[-1]:.6g} s) has {len(hits)} {edge} crossing(s) of "
            f"{level:.6g}; crossing {k} is not in it (truncated waveform?)"
        )
    i = hits[k - 1]
    t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def interval(
    t: np.ndarray,
    start: np.ndarray,
    stop: np.ndarray,
    level: float,
    edge: str = "rise",
    k_start: int = 1,
    k_stop: int = 1,
) -> float:
    """The interval T = t_stop - t_start between an edge of ``start`` and one of ``stop``.

    Both edges are taken in the same direction at the same level. T is negative when the
    stop edge comes first.
    """
    return crossing(t, stop, level, edge, k_stop) - crossing(t, start, level, edge, k_start)


def ideal_code(T, lsb: float = LSB, top: int = TOP):
    """The ideal code of an interval: round(T / lsb), clipped to 0..top.

    Halves round up (floor(T/lsb + 1/2)). T <= 0, a stop edge before the start edge,
    gives code 0. Takes a number or an array, and returns an int or an int array.
    """
    if not lsb > 0:
        raise ValueError(f"lsb must be positive, not {lsb}")
    x = np.asarray(T, dtype=float)
    if np.any(np.isnan(x)):
        raise ValueError("an interval is NaN")
    code = np.clip(np.floor(x / lsb + 0.5), 0, top).astype(int)  # T <= 0 clips to 0
    return int(code) if code.ndim == 0 else code


def _is_number(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True


def _check_time(t: np.ndarray, where: str) -> None:
    steps = np.diff(t)
    if np.any(steps <= 0):
        i = int(np.flatnonzero(steps <= 0)[0])
        raise WaveformError(f"{where}: time does not increase at point {i + 1} ({t[i]:.6g} s to {t[i + 1]:.6g} s)")


def _as_waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise WaveformError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise WaveformError(f"a waveform needs at least 2 points, this one has {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("the waveform holds a value that is not finite")
    _check_time(t, "waveform")
    return t, v


def thresholds_from_skews(T: float, skews, tsu, within: float) -> dict[int, float]:
    """The converter's own transition levels, read from one conversion at interval T.

    skews[k - 1] is the pin skew tp_k - ts_k at stage k's arbiter in that conversion (stop tap
    less start tap, s). Stage k turns to 1 when its skew exceeds t_su, and near the decision the
    skew follows T one for one, so

        T_k = T - (skew_k - t_su)

    for the stages whose skew lies within ``within`` (s) of t_su; the others are left out, since
    far from its decision a stage's skew no longer follows T alone. t_su is one number for every
    stage, or one a stage. Returns {k: T_k}, k from 1.
    """
    s = np.asarray(skews, dtype=float)
    if s.ndim != 1 or s.size == 0:
        raise ValueError("skews must be a non-empty list, one a stage")
    su = np.broadcast_to(np.asarray(tsu, dtype=float), s.shape)
    if np.any(np.isnan(s)) or np.any(np.isnan(su)) or math.isnan(T):
        raise ValueError("a skew, the interval or t_su is NaN")
    if not within > 0:
        raise ValueError(f"within must be positive, not {within}")
    return {k + 1: float(T - (skew - level)) for k, (skew, level) in enumerate(zip(s, su)) if abs(skew - level) <= within}
