"""Tests of the model's equations (model/equations.py): a known instance, zero sigmas, bad parameter files."""

import json

import numpy as np
import pytest

from model import equations as eq

PS = 1e-12


def parameters(sigma_stage=0.0, offsets=(5.0, 5.0), gains=(0.0, 0.0)):
    """A parameter table as model/params.py writes it: t1 - t2 = 12 ps at the pair (8, 8)."""
    codes = np.arange(16)
    return {"t1": list((80 - codes) * PS), "t2": list((68 - 0.1 * codes) * PS), "sigma_stage": sigma_stage * PS,
            "offsets_after0": [offsets[0] * PS] * 3, "offsets_after1": [offsets[1] * PS] * 3,
            "gain1": [gains[0]] * 3, "gain2": [gains[1]] * 3, "pattern": [0.0] * eq.STAGES}


def write(tmp_path, table):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(table))
    return path


def test_one_stage_twice_as_slow_gives_its_dnl():
    e = np.zeros((1, eq.STAGES))
    e[0, 9] = 12 * PS                     # stage 10 takes 24 ps where the others take 12
    T = eq.thresholds(np.array([12 * PS]), e, np.zeros((1, eq.STAGES)))
    dnl, inl = eq.linearity(T)
    lsb = (39 * 12 + 12) / 39             # the end-point line's LSB, ps
    assert dnl[0, 8] == pytest.approx(24 / lsb - 1)     # code 9 spans T_9 to T_10, across stage 10
    assert dnl[0, 0] == pytest.approx(12 / lsb - 1)
    assert inl[0, 0] == pytest.approx(0) and inl[0, -1] == pytest.approx(0, abs=1e-12)
    assert inl[0, 8] == pytest.approx(-8 * (lsb - 12) / lsb)


def test_zero_sigmas_give_full_yields(tmp_path):
    params = eq.read_parameters(write(tmp_path, parameters()))
    found = eq.evaluate(params, instances=50)
    assert found["dnl_yield_pct"] == 100.0
    assert found["inl_yield_pct"] == 100.0
    assert found["inl1_yield_pct"] == 100.0
    assert np.abs(found["dnl"]).max() < 1e-9


def test_large_sigmas_lose_yield(tmp_path):
    params = eq.read_parameters(write(tmp_path, parameters(sigma_stage=6.0)))
    assert eq.evaluate(params, instances=200)["dnl_yield_pct"] < 50.0


def test_hysteresis_is_seen_by_the_descending_sweep(tmp_path):
    table = parameters()
    table["offsets_after1"] = [0.0, 20 * PS, 40 * PS]     # wide spread after a 1 only
    params = eq.read_parameters(write(tmp_path, table))
    found = eq.evaluate(params, instances=200)
    assert np.abs(found["dnl"]).max() < 1e-9 and found["dnl_yield_pct"] < 50.0


def test_pattern_moves_every_instance_alike(tmp_path):
    table = parameters()
    table["pattern"] = [min(k, 10) * 0.3 * PS for k in range(eq.STAGES)]   # builds up over 10 stages, then flat
    params = eq.read_parameters(write(tmp_path, table))
    found = eq.evaluate(params, instances=20)
    lsb = 12 + 3 / 39                                                        # the end-point line's LSB, ps
    assert np.allclose(found["inl"], found["inl"][0]) and np.allclose(found["dnl"], found["dnl"][0])
    assert found["dnl"][0, 0] == pytest.approx((12 + 0.3) / lsb - 1)
    assert found["inl"][0, 10] == pytest.approx((3 - 10 * 3 / 39) / lsb, rel=1e-9)
    assert eq.systematic_inl(params["pattern"]) == pytest.approx(np.max(np.abs(found["inl"][0])))
    assert eq.evaluate(params, instances=20, pattern=False)["sigma_dnl"] < 1e-9


def test_missing_file_fails(tmp_path):
    with pytest.raises(eq.ParameterError, match="no parameter file"):
        eq.read_parameters(tmp_path / "params.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"t1": [1e-11, ')
    with pytest.raises(eq.ParameterError, match="not a parameter file"):
        eq.read_parameters(path)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("sigma_stage"), "missing sigma_stage"),
    (lambda t: t.update(t1=t["t1"][:15]), "not one for each of 16"),
    (lambda t: t.update(gain1=[0.0]), "not two lists"),
    (lambda t: t.update(pattern=[0.0] * 39), "not one for each of 40 stages"),
    (lambda t: t.update(sigma_stage="wide"), "not a number"),
])
def test_incomplete_file_fails(tmp_path, change, message):
    table = parameters()
    change(table)
    with pytest.raises(eq.ParameterError, match=message):
        eq.read_parameters(write(tmp_path, table))
