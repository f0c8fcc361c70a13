"""clivern.rails: the ladder reduced from an RC extraction, on a made-up netlist whose answer is known."""

from pathlib import Path

import numpy as np
import pytest

from clivern import pex, rails

CASE = Path(__file__).parent / "cases" / "rails_ladder.spice"


def reduced():
    return rails.reduce(CASE.read_text().splitlines())


def test_ladder_is_the_series_and_parallel_wire():
    lines, report, _ = reduced()
    # port to stage 1: 1 ohm; port to stage 2: 1 + 2 + (3 || 6) = 5 ohm
    assert report["vss"]["xstage_1"] == pytest.approx(1.0)
    assert report["vss"]["xstage_2"] == pytest.approx(5.0)
    ladder = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Rl")}
    assert ladder == {("vss", "vss_xstage_1"): pytest.approx(1.0), ("vss_xstage_1", "vss_xstage_2"): pytest.approx(4.0)}


def test_other_nets_are_one_node_and_fingers_joined():
    lines, _, _ = reduced()
    assert not any("__" in line for line in lines)
    mos = [line for line in lines if "sg13_lv_nmos" in line]
    # X0 and X1 are two fingers of one device once xstage_1_x is one node
    assert len(mos) == 2 and any("w=2u" in line and "ng=2" in line for line in mos if "vss_xstage_1" in line)
    caps = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Cw")}
    assert caps[("vss_xstage_1", "xstage_1_x")] == pytest.approx(3e-15)


def test_inner_piece_goes_to_the_nearest_stage():
    lines, _, _ = reduced()
    # the decoupling cmim X3 sits on vss__m, 2 ohm from stage 1's piece and 2 ohm from stage 2's; 20 ohm from
    # stage 1, it must go to stage 2
    text = CASE.read_text().replace("R1 vss__a vss__m 2.0", "R1 vss__a vss__m 20.0")
    moved, report, _ = rails.reduce(text.splitlines())
    assert any(line.startswith("X3") and "vss_xstage_2" in line for line in moved)
    assert report["vss"]["xstage_2"] == pytest.approx(1.0 + 20.0 + 2.0)


def test_a_rail_without_its_port_piece_fails():
    text = CASE.read_text().replace("R0 vss vss__a 1.0", "R0 vss__c vss__a 1.0")
    with pytest.raises(pex.NetlistError):
        rails.reduce(text.splitlines())


def test_a_cut_rail_fails():
    text = CASE.read_text().replace("R2 vss__m vss__b 3.0\n", "").replace("R3 vss__m vss__b 6.0\n", "")
    with pytest.raises(pex.NetlistError):
        rails.reduce(text.splitlines())


def test_an_unknown_line_fails():
    with pytest.raises(pex.NetlistError):
        rails.reduce(CASE.read_text().replace("C2 xstage_2_y vss__b 4e-15", "L2 xstage_2_y vss__b 1n").splitlines())


def test_a_bias_line_inside_the_core_is_referred_to_the_bias():
    # tdc_core's vbn_s is no port: the pieces that the bias's devices touch keep the name vbn_s
    extra = ("X4 xbias_d vbn_s__a vss__a vss__a sg13_lv_nmos w=1u l=1u\n"
             "X5 xstage_2_y2 vbn_s__b vss__b vss__b sg13_lv_nmos w=1u l=1u\n"
             "R5 vbn_s__a vbn_s__m 3.0\nR6 vbn_s__m vbn_s__b 4.0\n.ends toy")
    lines, report, _ = rails.reduce(CASE.read_text().replace(".ends toy", extra).splitlines())
    assert report["vbn_s"] == {"xstage_2": pytest.approx(7.0)}
    assert any(line.startswith("X4") and " vbn_s " in line for line in lines)
    without = CASE.read_text().replace(".ends toy", extra.replace("X4 xbias_d", "X4 xstage_1_d"))
    with pytest.raises(pex.NetlistError):
        rails.reduce(without.splitlines())


def line_with_taps(taps, segment):
    """A bias line's dense reduced network: the port, then a wire of `segment` ohm a piece with stage k's tap of
    taps[k] ohm at the end of piece k; the wire's nodes eliminated (node 0 the port, 1.. the stages)."""
    n = len(taps)
    edges = [(0, n + 1, segment)] + [(n + k, n + k + 1, segment) for k in range(1, n)]
    edges += [(k + 1, n + k + 1, r) for k, r in enumerate(taps)]
    return rails.terminals(edges, n + 1, n)


def test_a_line_with_taps_becomes_its_tree():
    G = line_with_taps([10.0, 20.0, 30.0], 1.0)
    assert np.count_nonzero(G[np.triu_indices(4, 1)] < -1e-12) == 6  # the eliminated wire joins every pair
    edges, extra, change = rails.sparse_ladder(G)
    # the last piece of wire and the last tap are one resistor: 5 resistors, 2 branch points
    assert change["tree"] and change["sparse"] == len(edges) == 5 and extra == 2
    # from the port: 1 + 10, 2 + 20, 3 + 30 ohm; between stages 1 and 2: 10 + 1 + 20, 1 and 3: 10 + 2 + 30
    port, pair = rails.effective(rails.terminals(edges, 4, extra))
    assert port == pytest.approx([11.0, 22.0, 33.0])
    assert pair == pytest.approx([31.0, 42.0, 51.0])
    assert change["pin"] < 1e-9 and change["pair"] < 1e-9


def test_a_mesh_loses_only_its_negligible_conductances():
    # a ring port-1-2-3-port of 1 ohm each, and 1 Mohm from 1 to 3: not a tree; the 1 Mohm goes, the ring stays
    edges = [(0, 1, 1.0), (1, 2, 1.0), (2, 3, 1.0), (3, 0, 1.0), (1, 3, 1e6)]
    G = rails.conductance(edges, 4)
    kept, extra, change = rails.sparse_ladder(G)
    assert not change["tree"] and extra == 0
    assert sorted((i, j) for i, j, _ in kept) == [(0, 1), (0, 3), (1, 2), (2, 3)]
    assert change["dense"] == 5 and change["sparse"] == 4 and change["pair"] < rails.TOL
