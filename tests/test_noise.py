"""benches/noise.py: the window weighting, the leak gains and the probe cell, on cases whose answer is known."""

import numpy as np
import pytest

from benches import noise
from clivern import spicerun


def test_white_noise_over_a_window_is_s_t_over_2():
    # a white one-sided PSD S gathered over T: sigma_q^2 = S T / 2 (the flat tail above the sweep included)
    f = np.geomspace(1e3, 2e11, 90)
    s, span = 4e-23, 35e-12
    assert noise.weighted(f, np.full_like(f, s), span) == pytest.approx(s * span / 2, rel=0.01)


def test_slow_noise_counts_as_its_drift_over_the_window():
    # noise far below 1/T: the charge is T times the current, T^2 times the current's variance
    f = np.geomspace(1e3, 1e6, 40)
    psd = np.where(f < 1e5, 1e-20, 1e-30)
    span = 50e-12
    assert noise.weighted(f, psd, span, tail=False) == pytest.approx(span ** 2 * 1e-20 * (1e5 - 1e3), rel=0.05)


def test_a_spectrum_that_is_not_positive_is_an_error():
    f = np.geomspace(1e3, 1e9, 20)
    with pytest.raises(spicerun.SimulationError):
        noise.weighted(f, np.zeros_like(f), 1e-11)


def test_gains_leak_from_each_step_middle_to_the_end():
    w, w_a = noise.gains(np.array([0.4, 0.2, 0.0]))
    assert w == pytest.approx(np.exp(-np.array([0.2 + 0.2, 0.1, 0.0])))
    assert w_a == pytest.approx(np.exp(-0.6))


def test_gains_grow_backwards_where_the_pair_regenerates():
    w, _ = noise.gains(np.array([-1.0, -1.0]))
    assert w == pytest.approx([np.exp(1.5), np.exp(0.5)])


NETLIST = """* cells
.subckt cell a b vdda vss
X0 a g vss vss sg13_lv_nmos w=1u l=0.13u
X1 g b vdda vdda sg13_lv_pmos w=1u l=0.13u
.ends cell
"""


def test_probe_makes_inner_nets_ports(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(NETLIST)
    for key, value in (("HEADER", "h"), ("NETLIST", tmp_path / "cells.spice"), ("DIR", tmp_path)):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    text = noise.probe("cell", ["g"])
    assert text.splitlines()[0] == ".subckt cell_probe a b vdda vss g"
    assert "X1 g b vdda vdda" in text and text.endswith(".ends cell_probe")
    with pytest.raises(spicerun.SimulationError):
        noise.probe("cell", ["nowhere"])
