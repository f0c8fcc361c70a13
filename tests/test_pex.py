"""clivern.pex: an extraction's fingers joined into devices, on small netlists written here."""

import pytest

from clivern import pex

FINGERS = """* cell, extracted by Magic
.subckt cell a b vdda vss
X0 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.2u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.6p pd=3.5u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=4u l=0.13u pre_layout=0
X3 b g vdda vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u pre_layout=0
X4 b vss cap_cmim l=2.3u w=2.3u
Cw0 a b 1.5e-16
.ends
"""


def devices(lines):
    return [pex.parse_mos(line) for line in lines if pex.parse_mos(line)]


def test_fingers_of_one_device_are_joined_with_their_areas():
    merged = pex.merge(FINGERS.splitlines())
    found = {name: (nets, params) for name, nets, _, params in devices(merged)}
    assert len(found) == 3                       # X0 and X1 join; X2 has another L; X3 is a PMOS
    nets, params = found["X0"]
    assert nets == ["a", "g", "vss", "vss"]
    assert pex.value(params["w"]) == pytest.approx(8e-6)
    assert params["ng"] == "2"
    # X1 is drawn the other way round: its drain area (on vss) adds to the source side
    assert pex.value(params["ad"]) == pytest.approx(0.76e-12 + 0.76e-12)
    assert pex.value(params["as"]) == pytest.approx(0.5e-12 + 0.6e-12)
    assert pex.value(params["pd"]) == pytest.approx(4.38e-6 + 4.38e-6)
    assert pex.value(params["ps"]) == pytest.approx(3e-6 + 3.5e-6)
    assert params["pre_layout"] == "0"
    assert pex.value(found["X2"][1]["l"]) == pytest.approx(0.13e-6)


def test_other_lines_are_kept_in_place():
    merged = pex.merge(FINGERS.splitlines())
    assert "X4 b vss cap_cmim l=2.3u w=2.3u" in merged
    assert "Cw0 a b 1.5e-16" in merged
    assert merged[0] == "* cell, extracted by Magic" and merged[-1] == ".ends"


def test_fingers_of_other_widths_stay_apart():
    lines = ["X0 a g vss vss sg13_lv_nmos w=4u l=0.2u", "X1 a g vss vss sg13_lv_nmos w=2u l=0.2u"]
    assert len(devices(pex.merge(lines))) == 2


def test_a_garbled_line_fails():
    with pytest.raises(pex.NetlistError):
        pex.merge(["X0 a g vss vss sg13_lv_nmos w=4u l=0.2u junk"])
    with pytest.raises(pex.NetlistError):
        pex.merge(["X0 a g vss vss sg13_lv_nmos w=4q l=0.2u"])
    with pytest.raises(pex.NetlistError):
        pex.merge(["X0 a g vss vss sg13_lv_nmos l=0.2u"])


def test_a_file_without_a_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    with pytest.raises(pex.NetlistError):
        pex.main(["pex", str(source), str(tmp_path / "out.spice")])
