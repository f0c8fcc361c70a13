"""noise bench: single-shot time noise, an ESTIMATE from .noise (stretch row time_noise; review R11).

ngspice has no periodic noise analysis and its devices are silent in transient, so each source of time
noise is estimated at a frozen switching point:

    sigma_t(node) = sigma_v(node) / slew(node)

sigma_v from .noise at a DC point where the node sits at half supply (its driver held at its trip point
by the bench), integrated from 1 MHz to 100 GHz; slew = dV/dt at the node's 50% crossing in a transient
of the same circuit. Per source:
    cell      both nodes of one start cell and one stop cell (x: inverter 1, out: inverter 2);
              the code's worst case passes 40 start and 40 stop cells: 40 (s_start^2 + s_stop^2)
    bias      the four bias lines, integrated from 1 kHz to 20 MHz (slower than a conversion, so common
              to every cell of a chain), times 40 cells times each cell's delay per volt of that line
              (from two transients 1 mV apart)
    arbiter   the arbiter's decision nodes x1 and x2, at their trip points
    buffer    the input buffer's two nodes on each side
    total     the root sum of squares; jitter_lsb = total / 12 ps.
The estimate is pessimistic by construction: a node frozen at its trip point carries its inverter's noise
times the inverter's intrinsic gain, where a switching node gathers noise only while it moves, and the
second node of a cell counts the first inverter's noise again, amplified by the second.
Each part is printed (noise_cell_ps ...). At the mid trim code. Figures are the schematic's.
"""

import numpy as np

from clivern import slice as slice_, spicerun

MID = 8
STAGES = 40
LSB = 12e-12


def bias_block(vdd):
    return f"""vvdda vdda 0 {vdd}
iiref vdda iref dc 10u
{spicerun.trim_sources(MID, MID, vdd)}
xbias iref {spicerun.trim_pins()} vbn_s vbp_s vbn_p vbp_p vdda 0 tdc_bias"""


def trip_point(vdd, instance, node):
    """Input level (V) of the element under test at which its node crosses half supply, from a .dc sweep."""
    text = f"""{bias_block(vdd)}
vin in 0 0
{instance}
.dc vin 0 {vdd} 0.5m
.meas dc vtrip find v(in) when v({node})={vdd / 2} cross=1
"""
    values, _ = spicerun.run("trip_" + node.replace(".", "_"), spicerun.deck("noise: trip point", text, levels=()))
    return values["vtrip"]


def sigma_v(vdd, instance, node, level, low, high):
    """rms noise (V) at the node with the input held at the given level, integrated from low to high (Hz)."""
    name = "noise_" + node.replace(".", "_") + f"_{low:.0e}"
    text = f"""{bias_block(vdd)}
vin in 0 dc {level} ac 1
{instance}
.noise v({node}) vin dec 20 {low:g} {high:g}
.control
run
setplot noise2
let sigma_v = sqrt(onoise_total^2)
print sigma_v
.endc
"""
    values, _ = spicerun.run(name, spicerun.deck("noise: .noise at a trip point", text, levels=()))
    return values["sigma_v"]


def slews(vdd, nodes, extra=""):
    """dV/dt (V/s) at the 50% rising or falling crossing of each node, in the transient of the slice."""
    text = slice_.body(MID, MID, vdd, [slice_.TAPS]).replace(".save v(s1) v(s2) v(p1) v(p2) v(q2)",
                                                           ".save " + " ".join(f"v({node})" for node in nodes)) + extra
    spicerun.run("slews", spicerun.deck("noise: slews of the slice", text, levels=()), raw="slews.raw")
    raw = spicerun.read_raw(spicerun.environment()[2] / "slews.raw")
    t, found = raw["time"], {}
    for node in nodes:
        v = raw[f"v({node})"]
        k = int(np.argmax(np.abs(np.diff(v))))
        found[node] = float(abs(v[k + 1] - v[k]) / (t[k + 1] - t[k]))
    return found


def cell_delay(vdd, line, shift):
    """One start and one stop cell's delay in a three-cell chain with the named bias line moved by shift (V)."""
    text = f"""{bias_block(vdd)}
vshift {line} {line}_cell dc {shift}
vs src 0 pwl(0 0 0.5n 0 0.53n {vdd})
rs src a0 50
xa a0 a1 {'vbn_s_cell' if line == 'vbn_s' else 'vbn_s'} {'vbp_s_cell' if line == 'vbp_s' else 'vbp_s'} vdda 0 vdl_cell
xb a1 a2 {'vbn_s_cell' if line == 'vbn_s' else 'vbn_s'} {'vbp_s_cell' if line == 'vbp_s' else 'vbp_s'} vdda 0 vdl_cell
xc a2 a3 {'vbn_s_cell' if line == 'vbn_s' else 'vbn_s'} {'vbp_s_cell' if line == 'vbp_s' else 'vbp_s'} vdda 0 vdl_cell
xd a0 b1 {'vbn_p_cell' if line == 'vbn_p' else 'vbn_p'} {'vbp_p_cell' if line == 'vbp_p' else 'vbp_p'} vdda 0 vdl_cell
xe b1 b2 {'vbn_p_cell' if line == 'vbn_p' else 'vbn_p'} {'vbp_p_cell' if line == 'vbp_p' else 'vbp_p'} vdda 0 vdl_cell
xf b2 b3 {'vbn_p_cell' if line == 'vbn_p' else 'vbn_p'} {'vbp_p_cell' if line == 'vbp_p' else 'vbp_p'} vdda 0 vdl_cell
.tran 50p 2n
.meas tran ts1 when v(a1)={vdd / 2} rise=1
.meas tran ts2 when v(a2)={vdd / 2} rise=1
.meas tran tp1 when v(b1)={vdd / 2} rise=1
.meas tran tp2 when v(b2)={vdd / 2} rise=1
"""
    values, _ = spicerun.run(f"delay_{line}_{shift * 1e3:+.0f}mv", spicerun.deck("noise: delay per bias volt", text, levels=()))
    return values["ts2"] - values["ts1"] if line.endswith("_s") else values["tp2"] - values["tp1"]


def main():
    _, vdd, _ = spicerun.corner()
    ps = 1e12
    parts = {}
    # cells: inverter 1 (node x) and inverter 2 (node out) of a start cell and a stop cell
    cell_sq = 0.0
    slope = slews(vdd, [spicerun.inner("xstage_2.xstart.x"), "s2", spicerun.inner("xstage_2.xstop.x"), "p2"])
    for chain, lines, tap in (("start", "vbn_s vbp_s", "s2"), ("stop", "vbn_p vbp_p", "p2")):
        instance = f"xdut in out {lines} vdda 0 vdl_cell\nxload out load {lines} vdda 0 vdl_cell"
        for node, key in (("xdut.x", spicerun.inner(f"xstage_2.x{chain}.x")), ("out", tap)):
            level = trip_point(vdd, instance, node)
            noise = sigma_v(vdd, instance, node, level, 1e6, 1e11)
            cell_sq += STAGES * (noise / slope[key]) ** 2
    parts["cell"] = np.sqrt(cell_sq)
    # bias lines: slow noise moves a whole chain
    bias_sq = 0.0
    for line in ("vbn_s", "vbp_s", "vbn_p", "vbp_p"):
        per_volt = (cell_delay(vdd, line, 1e-3) - cell_delay(vdd, line, -1e-3)) / 2e-3
        instance = f"xdut in out vbn_s vbp_s vdda 0 vdl_cell\nrsense {line} 0 1e12"
        noise = sigma_v(vdd, instance, line, vdd / 2, 1e3, 2e7)
        bias_sq += (STAGES * per_volt * noise) ** 2
    parts["bias"] = np.sqrt(bias_sq)
    # arbiter: its decision nodes, x1 (pulled down by d's tail) and x2 (by clk's); the other pin held low.
    # The slice's taps transient has d first at every stage, so only x1 switches there: both sides are the
    # same devices, and x2's slew is taken as x1's.
    arb_sq = 0.0
    arb_x1 = spicerun.inner("xstage_2.xarb.x1")
    slope = slews(vdd, [arb_x1, "xinbuf.sm", "s0", "xinbuf.pm", "p0"])
    for pin, node in (("d", "x1"), ("clk", "x2")):
        instance = "xdut " + ("in vss_d" if pin == "d" else "vss_d in") + " q vdda 0 vdl_arb\nvssd vss_d 0 0"
        level = trip_point(vdd, instance, f"xdut.{node}")
        arb_sq += (sigma_v(vdd, instance, f"xdut.{node}", level, 1e6, 1e11) / slope[arb_x1]) ** 2
    parts["arbiter"] = np.sqrt(arb_sq)
    buf_sq = 0.0
    for side, (first, last) in (("start", ("xinbuf.sm", "s0")), ("stop", ("xinbuf.pm", "p0"))):
        pins = "in 0" if side == "start" else "0 in"
        outs = "s0 p0"
        instance = f"xdut {pins} {outs} vdda 0 tdc_inbuf"
        for node, key in ((first.replace("xinbuf", "xdut"), first), (last, last)):
            level = trip_point(vdd, instance, node)
            buf_sq += (sigma_v(vdd, instance, node, level, 1e6, 1e11) / slope[key]) ** 2
    parts["buffer"] = np.sqrt(buf_sq)
    total = np.sqrt(sum(value ** 2 for value in parts.values()))
    for key, value in parts.items():
        print(f"noise_{key}_ps = {value * ps:.4f}")
    print(f"noise_total_ps = {total * ps:.4f}")
    print(f"jitter_lsb = {total / LSB:.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
