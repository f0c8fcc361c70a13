"""DNL, INL and transition levels against the end-point line: known answers."""

import numpy as np
import pytest

from clivern.linearity import (
    MissingCodeError,
    dnl,
    inl,
    lsb,
    thresholds_from_ramp,
    worst,
    worst_dnl,
    worst_inl,
)

PS = 1e-12
N = 40  # thresholds T_1..T_40
WIDE = 20  # the code made twice as wide


def ideal_thresholds(step=12 * PS, n=N, offset=0.0):
    """T_k = offset + (k - 1) * step, k = 1..n."""
    return offset + step * np.arange(n)


def one_wide_code(code=WIDE, step=12 * PS, n=N):
    """Ideal thresholds, except that code `code` is two steps wide (every later T_k moves up a step)."""
    T = ideal_thresholds(step, n)
    T[code:] += step  # T_{code+1}.. are array elements code..
    return T


# --- ideal ramp --------------------------------------------------------------------------------


def test_ideal_ramp_is_linear():
    T = ideal_thresholds(offset=5 * PS)
    assert lsb(T) == pytest.approx(12 * PS, rel=1e-12)
    assert np.max(np.abs(dnl(T))) < 1e-9
    assert np.max(np.abs(inl(T))) < 1e-9
    assert len(dnl(T)) == N - 1
    assert len(inl(T)) == N


# --- (a) one code twice as wide -----------------------------------------------------------------


def test_one_wide_code_dnl():
    T = one_wide_code()
    # span T_N - T_1 = 40 steps over N - 1 = 39 codes: LSB = 40/39 * 12 ps
    assert lsb(T) == pytest.approx(12 * PS * 40 / 39, rel=1e-12)
    d = dnl(T)
    # the wide code: 24 ps / LSB - 1 = 2 * 39/40 - 1 = 0.95; every other code: 39/40 - 1 = -0.025
    assert d[WIDE - 1] == pytest.approx(0.95, abs=1e-9)
    assert d[WIDE - 2] == pytest.approx(-0.025, abs=1e-9)  # code WIDE - 1
    assert d[WIDE] == pytest.approx(-0.025, abs=1e-9)  # code WIDE + 1
    others = np.delete(d, WIDE - 1)
    assert np.allclose(others, -0.025, rtol=0, atol=1e-9)
    # end-point line: the DNL add up to zero
    assert abs(np.sum(d)) < 1e-9
    assert worst_dnl(T) == (pytest.approx(0.95, abs=1e-9), WIDE)


def test_one_wide_code_inl():
    T = one_wide_code()
    k = np.arange(1, N + 1)
    # k <= WIDE: T_k = (k-1) step, INL = -(k-1)/40; k > WIDE: T_k = k step, INL = 1 - k/40
    expected = np.where(k <= WIDE, -(k - 1) / 40, 1 - k / 40)
    got = inl(T)
    assert np.allclose(got, expected, rtol=0, atol=1e-9)
    assert got[0] == pytest.approx(0, abs=1e-12) and got[-1] == pytest.approx(0, abs=1e-9)
    # the largest |INL| is right after the wide code: 1 - 21/40 = 0.475 at T_21
    assert worst_inl(T) == (pytest.approx(0.475, abs=1e-9), WIDE + 1)


def test_narrow_code_gives_negative_dnl():
    T = ideal_thresholds()
    T[10:] -= 6 * PS  # code 10 is half as wide: T_11.. move down half a step
    d = dnl(T)
    step = (39 * 12 - 6) / 39  # ps
    assert d[9] == pytest.approx(6 / step - 1, abs=1e-9)
    assert d[9] < -0.45
    assert worst_dnl(T)[1] == 10


# --- missing codes and bad input ---------------------------------------------------------------


def test_missing_code_raises():
    T = ideal_thresholds()
    T[15] = T[14]  # T_16 == T_15: code 15 has no width
    with pytest.raises(MissingCodeError, match="code 15"):
        dnl(T)
    with pytest.raises(MissingCodeError):
        inl(T)


def test_thresholds_out_of_order_raise():
    T = ideal_thresholds()
    T[[7, 8]] = T[[8, 7]]
    with pytest.raises(MissingCodeError, match="code 8"):
        dnl(T)


@pytest.mark.parametrize("bad", [[], [1e-12], [1e-12, 2e-12], [0.0, np.nan, 24e-12, 36e-12]])
def test_short_or_nan_thresholds_raise(bad):
    with pytest.raises(ValueError):
        dnl(bad)
    with pytest.raises(ValueError):
        inl(bad)
    with pytest.raises(ValueError):
        lsb(bad)


def test_missing_code_error_is_value_error():
    assert issubclass(MissingCodeError, ValueError)


# --- thresholds from a code ramp ---------------------------------------------------------------


def staircase(x, T):
    """The code at each input: the number of transition levels at or below it."""
    return np.searchsorted(T, x, side="right")


def test_thresholds_from_ramp_exact():
    x = np.arange(0, 600) * PS  # 1 ps steps
    T = (12 * np.arange(1, N + 1) - 5.5) * PS  # each level half-way between two inputs
    codes = staircase(x, T)
    got = thresholds_from_ramp(x, codes)
    assert len(got) == N
    assert np.allclose(got, T, rtol=0, atol=1e-18)
    assert np.max(np.abs(dnl(got))) < 1e-9


def test_thresholds_from_ramp_wide_code():
    x = np.arange(0, 600) * PS
    T = (one_wide_code() + 6.5 * PS)
    got = thresholds_from_ramp(x, staircase(x, T))
    assert np.allclose(got, T, rtol=0, atol=1e-18)
    assert worst_dnl(got) == (pytest.approx(0.95, abs=1e-9), WIDE)


def test_thresholds_from_ramp_top():
    x = np.arange(0, 600) * PS
    T = (12 * np.arange(1, N + 1) - 5.5) * PS
    codes = staircase(x, T)
    assert len(thresholds_from_ramp(x, codes, top=30)) == 30
    with pytest.raises(ValueError, match="ends at code 40"):
        thresholds_from_ramp(x, codes, top=41)


def test_ramp_skipping_a_code_raises():
    x = np.arange(10) * PS
    codes = np.array([0, 0, 1, 1, 2, 4, 4, 5, 5, 5])  # code 3 never appears
    with pytest.raises(MissingCodeError, match="code 3"):
        thresholds_from_ramp(x, codes)


def test_bad_ramps_raise():
    x = np.arange(6) * PS
    with pytest.raises(ValueError, match="starts at code 1"):
        thresholds_from_ramp(x, [1, 1, 2, 3, 4, 5])
    with pytest.raises(ValueError, match="steps down"):
        thresholds_from_ramp(x, [0, 1, 2, 1, 2, 3])
    with pytest.raises(ValueError, match="increase"):
        thresholds_from_ramp(x[::-1], [0, 1, 2, 3, 4, 5])
    with pytest.raises(ValueError, match="shape"):
        thresholds_from_ramp(x, [0, 1, 2])
    with pytest.raises(ValueError):
        thresholds_from_ramp([], [])


# --- worst --------------------------------------------------------------------------------------


def test_worst_largest_first_and_last():
    assert worst([0.9, 0.1, -0.2, 0.3]) == (0.9, 0)
    assert worst([0.1, -0.2, 0.3, 0.9]) == (0.9, 3)
    assert worst([-0.9, 0.1, 0.2, 0.3]) == (-0.9, 0)
    assert worst([0.1, 0.2, 0.3, -0.9]) == (-0.9, 3)


def test_worst_magnitude_beats_sign():
    assert worst([0.5, -0.6]) == (-0.6, 1)
    assert worst([-0.5, 0.6]) == (0.6, 1)
    assert worst([0.2, -0.7, 0.65]) == (-0.7, 1)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, np.nan])
