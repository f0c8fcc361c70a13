"""Edge timing and the ideal code: known answers."""

from pathlib import Path

import numpy as np
import pytest

from clivern import edges
from clivern.edges import WaveformError, crossing, ideal_code, interval, read_wrdata

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FS = 1e-15
NAMES = ["v(start)", "v(stop)"]


def ramp_pulse(t_rise, t_fall, edge=30 * PS, vdd=1.2, t_end=1000 * PS, step=7 * PS):
    """A trapezoid pulse sampled on a grid that does not line up with its corners."""
    t = np.arange(0.0, t_end, step)
    v = np.interp(t, [0, t_rise, t_rise + edge, t_fall, t_fall + edge, t_end], [0, 0, vdd, vdd, 0, 0])
    return t, v


# --- crossing on synthetic waveforms -----------------------------------------------------------


def test_crossing_of_linear_ramp_to_the_femtosecond():
    # v = slope * (t - t0): crosses 0.5 V at t0 + 0.5 / slope = 123.456 ps + 0.5 V / (40 mV/ps)
    slope = 0.04 / PS
    t0 = 123.456 * PS
    t = np.arange(0, 400, 3.1) * PS
    v = np.clip(slope * (t - t0), 0.0, 1.2)
    expected = t0 + 0.5 / slope  # 135.956 ps
    assert abs(crossing(t, v, 0.5, "rise") - expected) < 1 * FS


def test_crossing_between_samples_interpolates():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    v = np.array([0.0, 0.2, 1.0, 1.2])
    # 0.6 V lies half-way from 0.2 V (10 ps) to 1.0 V (20 ps)
    assert abs(crossing(t, v, 0.6) - 15.0 * PS) < 1 * FS


def test_rise_and_fall_not_confused():
    t, v = ramp_pulse(t_rise=200 * PS, t_fall=600 * PS)
    assert abs(crossing(t, v, 0.6, "rise") - 215 * PS) < 1 * FS
    assert abs(crossing(t, v, 0.6, "fall") - 615 * PS) < 1 * FS


def test_kth_crossing():
    t = np.arange(0, 2000, 5.0) * PS
    v = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (t - 2.5 * PS) / (400 * PS)))
    # square wave: rises near 0, 400, 800 ... ps; the 3rd rising edge is after the 2nd
    first, third = crossing(t, v, 0.6, "rise", 1), crossing(t, v, 0.6, "rise", 3)
    assert abs((third - first) - 800 * PS) < 1 * FS


def test_crossing_not_in_record_raises():
    t, v = ramp_pulse(t_rise=200 * PS, t_fall=600 * PS)
    with pytest.raises(WaveformError, match="crossing 2 is not in it"):
        crossing(t, v, 0.6, "rise", k=2)
    with pytest.raises(WaveformError, match="0 rise crossing"):
        crossing(t, v, 1.5, "rise")


def test_time_not_increasing_raises():
    t = np.array([0.0, 10.0, 10.0, 30.0]) * PS
    v = np.array([0.0, 0.2, 1.0, 1.2])
    with pytest.raises(WaveformError, match="time does not increase"):
        crossing(t, v, 0.6)


def test_nan_in_waveform_raises():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    v = np.array([0.0, np.nan, 1.0, 1.2])
    with pytest.raises(WaveformError, match="not finite"):
        crossing(t, v, 0.6)


# --- interval and ideal code ------------------------------------------------------------------


def test_interval_is_stop_minus_start():
    t, start = ramp_pulse(t_rise=100 * PS, t_fall=800 * PS)
    _, stop = ramp_pulse(t_rise=160 * PS, t_fall=800 * PS)
    assert abs(interval(t, start, stop, 0.6) - 60 * PS) < 1 * FS
    assert abs(interval(t, stop, start, 0.6) + 60 * PS) < 1 * FS


def test_ideal_code_known_values():
    assert ideal_code(0.0) == 0
    assert ideal_code(60 * PS) == 5
    assert ideal_code(17.9 * PS) == 1
    assert ideal_code(18.1 * PS) == 2
    assert ideal_code(420 * PS) == 35
    assert ideal_code(480 * PS) == 40
    assert ideal_code(1e-9) == 40  # clipped to the top
    assert ideal_code(60 * PS, lsb=10 * PS, top=63) == 6


def test_stop_before_start_gives_code_zero():
    assert ideal_code(-60 * PS) == 0
    assert ideal_code(-1e-9) == 0
    assert ideal_code(-0.1 * PS) == 0


def test_ideal_code_on_arrays():
    T = np.array([-12, 0, 5, 7, 12, 500]) * PS
    assert ideal_code(T).tolist() == [0, 0, 0, 1, 1, 40]


def test_ideal_code_nan_raises():
    with pytest.raises(ValueError):
        ideal_code(float("nan"))


# --- the wrdata file --------------------------------------------------------------------------


def test_read_wrdata_case():
    t, w = read_wrdata(CASES / "start_stop.txt", NAMES)
    assert len(t) == 103
    assert set(w) == set(NAMES)
    assert abs(crossing(t, w["v(start)"], 0.6, "rise") - 115 * PS) < 1 * FS
    assert abs(crossing(t, w["v(stop)"], 0.6, "rise") - 175 * PS) < 1 * FS
    # between samples: 0.5 V is 5/12 of the 30 ps edge
    assert abs(crossing(t, w["v(start)"], 0.5, "rise") - 112.5 * PS) < 1 * FS


def test_wrdata_interval_and_code():
    t, w = read_wrdata(CASES / "start_stop.txt", NAMES)
    T = interval(t, w["v(start)"], w["v(stop)"], 0.6)
    assert abs(T - 60 * PS) < 1 * FS
    assert ideal_code(T) == 5
    # falling edges: stop falls (515 ps) before start (615 ps)
    T_fall = interval(t, w["v(start)"], w["v(stop)"], 0.6, edge="fall")
    assert abs(T_fall + 100 * PS) < 1 * FS
    assert ideal_code(T_fall) == 0


def test_wrdata_single_scale_and_header(tmp_path):
    t, w = read_wrdata(CASES / "start_stop.txt", NAMES)
    rows = ["time v(start) v(stop)"] + [f"{a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, w[NAMES[0]], w[NAMES[1]])]
    path = tmp_path / "single.txt"
    path.write_text("\n".join(rows) + "\n")
    t2, w2 = read_wrdata(path, NAMES, single_scale=True)
    assert np.array_equal(t2, t)
    assert np.array_equal(w2["v(stop)"], w["v(stop)"])
    with pytest.raises(WaveformError, match="has 3 columns, expected 4"):
        read_wrdata(path, NAMES)


@pytest.mark.parametrize(
    "name, message",
    [
        ("start_stop_cut.txt", "ends mid-line"),
        ("start_stop_garbled.txt", "line 31, column 2: '1.2000O00000e\\+00' is not a number"),
        ("start_stop_backwards.txt", "time does not increase"),
        ("start_stop_narrow.txt", "line 51 has 3 columns, expected 4"),
    ],
)
def test_broken_wrdata_raises(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, NAMES)


def test_short_record_reads_but_has_no_stop_edge():
    t, w = read_wrdata(CASES / "start_stop_short.txt", NAMES)
    assert abs(crossing(t, w["v(start)"], 0.6) - 115 * PS) < 1 * FS
    with pytest.raises(WaveformError, match="not in it"):
        interval(t, w["v(start)"], w["v(stop)"], 0.6)


def test_fewer_vectors_than_named_raises():
    with pytest.raises(WaveformError, match="line 2 has 4 columns, expected 6"):
        read_wrdata(CASES / "start_stop.txt", ["v(a)", "v(b)", "v(c)"])
    with pytest.raises(WaveformError, match="line 2 has 4 columns, expected 2"):
        read_wrdata(CASES / "start_stop.txt", ["v(a)"])


def test_waveform_error_is_value_error():
    assert issubclass(WaveformError, ValueError)


# --- thresholds_from_skews: a conversion's own transition levels ---------------------------------

def _skews(T, levels, tsu):
    """Pin skews of a converter whose stage k decides at T_k: skew_k = T - T_k + t_su."""
    return [T - level + tsu for level in levels]


def test_thresholds_from_skews_known_levels():
    levels = [6e-12 + 12e-12 * k for k in range(40)]
    found = edges.thresholds_from_skews(70e-12, _skews(70e-12, levels, 2e-12), 2e-12, within=9e-12)
    # T = 70 ps lies between T_6 = 66 ps and T_7 = 78 ps: only those two are within 9 ps
    assert sorted(found) == [6, 7]
    assert found[6] == pytest.approx(66e-12, abs=1e-16)
    assert found[7] == pytest.approx(78e-12, abs=1e-16)


def test_thresholds_from_skews_sign_of_tsu():
    # t_su enters with its sign: a stage that needs the start to lead by 3 ps decides 3 ps later
    levels = [10e-12, 22e-12]
    plus = edges.thresholds_from_skews(10e-12, _skews(10e-12, levels, 3e-12), 3e-12, within=1e-12)
    wrong = edges.thresholds_from_skews(10e-12, _skews(10e-12, levels, 3e-12), -3e-12, within=1e-12)
    assert plus == {1: pytest.approx(10e-12, abs=1e-16)}
    assert wrong == {}


def test_thresholds_from_skews_rejects_bad_input():
    with pytest.raises(ValueError):
        edges.thresholds_from_skews(0.0, [], 0.0, within=1e-12)
    with pytest.raises(ValueError):
        edges.thresholds_from_skews(0.0, [float("nan")], 0.0, within=1e-12)
    with pytest.raises(ValueError):
        edges.thresholds_from_skews(0.0, [0.0], 0.0, within=0.0)


def test_thresholds_from_skews_per_stage_tsu():
    # one t_su a stage: stage 2's arbiter needs 1 ps more lead than stage 1's, so it decides 1 ps later
    levels = [10e-12, 22e-12]
    tsu = [0.0, 1e-12]
    skews = [16e-12 - levels[0] + tsu[0], 16e-12 - levels[1] + tsu[1]]
    found = edges.thresholds_from_skews(16e-12, skews, tsu, within=7e-12)
    assert found == {1: pytest.approx(10e-12, abs=1e-16), 2: pytest.approx(22e-12, abs=1e-16)}
    with pytest.raises(ValueError):
        edges.thresholds_from_skews(16e-12, skews, [0.0, 1e-12, 2e-12], within=7e-12)
