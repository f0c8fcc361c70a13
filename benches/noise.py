"""noise bench: single-shot time noise, an ESTIMATE by the noise-charge method (stretch row time_noise; review V9).

ngspice has no periodic noise analysis and its devices are silent in transient, so each switching node's time
noise is estimated from .noise at operating points frozen along the node's transition in a transient. A
switching node is a capacitance C that its driving devices charge: a charge dq put on it before its 50%
crossing t_c moves that crossing by dq / (C * slew), slew = |dV/dt| at t_c (the node's impulse sensitivity),
and the devices' current noise gathered over the transition is such a charge:

    sigma_q^2 = kT C_a w_a^2 + sum_j w_j^2 S_j dt / 2      noise charge on the node at t_c (one-sided PSDs)
    sigma_t   = sigma_q / (C * slew)                        C * slew: the charge the transition moves per second

The window opens when the node's input has moved START (5%) of the supply and closes at t_c; it is cut into
POINTS steps dt. At the middle t_j of each step the node, its input and its neighbours are held by voltage
sources at their values in the transient, and

    S_j   the PSD of the current into the source that holds the node (.noise): the drain-current noise of
          every device that feeds the node, the starving devices' through the switching pair included, as
          the white level that the window sees: S_j = int S_j(f) W(f) df / (T/2), W(f) = (sin(pi f T) /
          (pi f))^2, T the window. A white S_j is itself; a slow (flicker) part counts as the drift it
          makes within T.
    w_j   exp(-int g/C dt from t_j to t_c): a charge put on the node while a device still holds it near its
          rail leaks away before the crossing. g and C are the real part, and the imaginary part over omega,
          of the node's admittance at AC = 1 GHz with its neighbours held (.ac); C at t_c is the C above.
    kT C_a w_a^2  the variance of the charge on the node at the window's opening (kT C while its rail holds
          it), leaked to t_c as w_a = exp(-int g/C dt from the opening to t_c).

Assumptions: the devices' noise follows their operating point quasi-statically (a window is many times a
channel's transit time); each node gathers its own noise up to its crossing, and what its input's noise does
to its current is counted at the input's own crossing; different nodes' and devices' noises are
independent. The impulse sensitivity is checked once a run: a charge DQ taken from the start cell's x at the
window's middle moves its crossing by impulse_x_ratio times the predicted DQ w_j / (C * slew) (and the
cell's output by impulse_out_ratio times it).

Sources (noise_<source>_ps):
    cell      the start and stop cells of stage 2 in the three-stage slice, both nodes of each (x of inverter
              1, out of inverter 2), with stop 1000 ps late (the tap-time conversion). The code's worst case
              passes 40 start and 40 stop cells: 40 (s_x^2 + s_out^2)_start + 40 (s_x^2 + s_out^2)_stop.
    bias      slow noise common to a chain: .noise of the four lines (tdc_bias loaded by the array's 42
              stages), summed with weights of 40 cells times a cell's delay per volt of that line (start
              chain negative, stop chain positive: the arbiter sees t_stop - t_start, so noise that the lines
              share cancels where it should), seen through the chains' transit as a moving average,
              |H(f)|^2 = sinc^2(pi f T), T = 40 (t1 + t2)/2, from BIAS_BAND[0] = 1 kHz (a record of 1 ms).
              The delay per volt is a central difference of the slice's cell delays with the lines stepped
              +-SHIFT at the stages. Each line alone is printed too (bias_<line>_alone_ps), and the sum
              from 10 kHz and from 100 kHz (bias_from_10khz_ps, bias_from_100khz_ps): below about 100 kHz
              the lines' noise is the bias devices' flicker noise, so the figure grows with the record.
    arbiter   x1 and x2 in a near-balanced conversion (the pin skew at clivern.slice's threshold guess), as
              a linear time-varying circuit in the differential mode: C_d dv/dt = -g_d v + (i_1 - i_2)/2 +
              noise, where g_d < 0 once the pair regenerates. A skew dt of the D pin brings the charge
              dt * sum_j w_j G_j (dV_D/dt)_j dt to the decision, the noise sqrt(sum_j w_j^2 (S_1j + S_2j)
              dt / 2 + 2 kT C_d w_a^2), so, input-referred,
                  sigma_t = sqrt(sum_j w_j^2 (S_1j + S_2j) dt / 2 + 2 kT C_d w_a^2) / |sum_j w_j G_j (dV_D/dt)_j dt|
              with w_j = exp(-int g_d/C_d dt from t_j to the decision) (the pair's gain from t_j on), g_d and
              C_d from (Y11 - Y12 + Y22 - Y21)/2 of x1 and x2, and G_j = d(i_1 - i_2)/dV_D, the real part
              of the D pin's transadmittance. The window runs from the first pin's START move to the decision,
              when x1 and x2 stand PART (10%) of the supply apart; ARB_POINTS steps.
    buffer    tdc_inbuf's two nodes on each side (sm, s0; pm, p0), as the cells.
    total     the root sum of squares; jitter_lsb = total / 12 ps.

Netlists: the transients run the slice (clivern.slice) with the drawn stage's extraction; the held-point decks
hold inner nets of the extracted vdl_stage (made ports, vdl_stage_probe; loaded by the next stage as in the
slice) and of the tdc_inbuf schematic (tdc_inbuf_probe, not drawn yet); the bias lines' noise is the
tdc_bias schematic's, loaded by 42 extracted stages. iref is the bench's noiseless 10 uA. At the mid trim
code, at the corner of the run (the row takes tt). Each node's parts are printed: one transition's sigma
(ps), its window (ps), C at the crossing (fF), C * slew and the DC current there (uA), and the white level
of the last point's current noise as 4kT g (noise_ms, mS).
"""

import re

import numpy as np

from clivern import slice as slice_, spicerun
from clivern.edges import crossing

MID = 8
STAGES = 40
ARRAY = 42              # stages on the bias lines: 40 and a dummy at each end
LSB = 12e-12
POINTS = 8              # held points along a cell's or the buffer's window (16 moves a figure by under 2%)
ARB_POINTS = 16         # along the arbiter's, which is longer
START = 0.05            # a window opens when the node's input has moved this fraction of the supply
PART = 0.10             # the arbiter has decided when x1 and x2 stand this fraction of the supply apart
BAND = (1e3, 2e11)      # .noise sweep of the switching nodes, Hz; above it the PSD is taken as flat
BIAS_BAND = (1e3, 1e10)  # .noise sweep of the bias lines, Hz
PER_DECADE = 5
AC = 1e9                # frequency (Hz) of the admittances
SHIFT = 10e-3           # bias-line step (V) for the delay per volt, either way
STEP = 2e-12            # largest time step of the transients whose waveforms are read between samples
DQ = 1e-15              # charge (C) of the impulse check: 28 mV on the start cell's x
LINES = ("vbn_s", "vbp_s", "vbn_p", "vbp_p")
WORKERS = 3             # ngspice processes at once
BOLTZMANN = 1.380649e-23
TRAN = re.compile(r"^\.tran \S+ (\S+)( 0 \S+)?$", re.M)   # the slice's .tran line, with or without its step limit
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
STAGE_2 = "xstage_2 s1 p1 s2 p2 q2 vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage"


def probe(cell, nets):
    """The sign-off's `cell` as `{cell}_probe`, with its inner nets `nets` added to its ports, so a deck can
    hold them. The cell must come as one flat .subckt (an extraction, or a leaf schematic)."""
    _, netlist, _ = spicerun.environment()
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)\n([\s\S]*?)^\.ends\b", netlist.read_text())
    if not found:
        raise spicerun.SimulationError(f"{netlist}: no .subckt {cell}")
    ports, body = found[1].replace("\n+", " "), found[2]
    for net in nets:
        if not re.search(rf"(?m)\s{re.escape(net)}(\s|$)", body):
            raise spicerun.SimulationError(f"{netlist}: {cell} has no net {net} (is it the flat extraction?)")
    return f".subckt {cell}_probe {ports.strip()} {' '.join(nets)}\n{body}.ends {cell}_probe"


def stage_nets():
    """{role: net} inside the extracted stage: the start and stop cells' x, the arbiter's x1 and x2."""
    if not spicerun.is_flat("vdl_stage", "vdl_cell"):
        raise spicerun.SimulationError("the noise bench holds inner nets of the drawn stage: vdl_stage must come "
                                       "as its extraction")
    return {role: spicerun.inner(f"xstage_2.{path}").split(".", 1)[1]
            for role, path in (("start_x", "xstart.x"), ("stop_x", "xstop.x"), ("x1", "xarb.x1"), ("x2", "xarb.x2"))}


def transient(vdd, delays, nodes, stop, lines=None):
    """The slice's deck (clivern.slice) at the mid trim, one conversion per delay, to `stop` (s), saving the
    named nodes, time step at most STEP; with lines = {line: shift (V)}, the stages' bias lines stand that
    far from the bias's outputs."""
    text = slice_.body(MID, MID, vdd, delays, stop_ns=stop * 1e9)
    old = ".save v(s1) v(s2) v(p1) v(p2) v(q2)"
    if old not in text or STAGE_2 not in text or not TRAN.search(text):
        raise spicerun.SimulationError("clivern.slice's deck no longer reads as this bench expects")
    text = text.replace(old, ".save " + " ".join(f"v({node})" for node in nodes))
    text = TRAN.sub(rf".tran {STEP:g} \1 0 {STEP:g}", text)
    for line, shift in (lines or {}).items():
        text, count = re.subn(rf"(?m)^(xstage_\d .*?) {line} ", rf"\1 {line}_cells ", text)
        if count != 3:
            raise spicerun.SimulationError(f"the slice's deck has {count} stages on {line}, not 3")
        text += f"\nvshift_{line} {line}_cells {line} dc {shift:g}\n"
    return text


def run_transients(jobs):
    """[(name, deck body)] run side by side; their raw files, read."""
    folder = spicerun.environment()[2]
    spicerun.run_many([(name, spicerun.deck(f"noise: {name}", body, levels=()), name + ".raw") for name, body in jobs],
                      workers=WORKERS)
    return [spicerun.read_raw(folder / (name + ".raw")) for name, _ in jobs]


def opening(t, v_in, vdd, rising):
    """The time the input has moved START of the supply."""
    return crossing(t, v_in, START * vdd if rising else (1 - START) * vdd, "rise" if rising else "fall", 1)


def slope(t, v, at):
    """dV/dt at time `at`, from the samples either side of it."""
    k = int(np.clip(np.searchsorted(t, at), 1, len(t) - 1))
    return float((v[k] - v[k - 1]) / (t[k] - t[k - 1]))


def held_deck(name, vdd, lines, head, circuit, points):
    """Run one deck: `circuit` (with the subcircuits of `head`), its bias lines held at `lines`, visited at each
    of `points` = [{'held': {net: V}, 'read': [net], 'drive': [net], 'noise': bool}]. The held nets are held by
    sources; the DC current that each source of read sends into its net; for each net of drive, one .ac at AC
    with that source alone at 1 V, reading the current that each source of read sends into its net (an
    admittance); with noise, the .noise of each read source's current.
    Returns for each point {'idc': {net: A}, 'y': {(drive, read): complex S}, 'psd': {net: (f, A^2/Hz)}}."""
    nets = sorted({net for point in points for net in point["held"]})
    folder = spicerun.environment()[2]
    record = f"{name}.values"          # the values go to a file of their own: ngspice's notes can split a log line
    (folder / record).unlink(missing_ok=True)
    out = [f"vvdda vdda 0 {vdd}"] + [f"v{line} {line} 0 {value}" for line, value in lines.items()] + head
    out.append(circuit)
    out += [f"vh_{net} {net} 0 dc 0 ac 0" for net in nets]
    out += [f"hs_{net} sense_{net} 0 vh_{net} 1" for net in nets]       # v(sense) = the source's current
    control = []
    for j, point in enumerate(points):
        if set(point["held"]) != set(nets):
            raise ValueError(f"{name}: point {j} does not hold every net of the deck")
        control += [f"alter @vh_{net}[dc] = {value:.6g}" for net, value in point["held"].items()]
        control.append("op")
        control += [f"let idc_{net}_{j} = -i(vh_{net})\nprint idc_{net}_{j} >> {record}" for net in point["read"]]
        for drive in point["drive"]:
            control += [f"alter @vh_{net}[acmag] = {1 if net == drive else 0}" for net in nets]
            control.append(f"ac lin 1 {AC:g} {AC:g}")
            for net in point["read"]:
                control.append(f"let yr_{drive}_{net}_{j} = -real(v(sense_{net}))\nprint yr_{drive}_{net}_{j} >> {record}")
                control.append(f"let yi_{drive}_{net}_{j} = -imag(v(sense_{net}))\nprint yi_{drive}_{net}_{j} >> {record}")
        for net in point["read"] if point["noise"] else ():
            control.append(f"alter @vh_{net}[acmag] = 1")
            control.append(f"noise v(sense_{net}) vh_{net} dec {PER_DECADE} {BAND[0]:g} {BAND[1]:g}")
            control.append("setplot previous")          # the spectrum, made just before the integrated noise
            control.append(f"wrdata {name}_{net}_{j}.psd onoise_spectrum")
    text = "\n".join(out) + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    spicerun.run(name, spicerun.deck(f"noise: {name}, held points along a transition", text, levels=()))
    values = {key.lower(): float(value) for key, value in VALUE.findall((folder / record).read_text())}
    found = []
    for j, point in enumerate(points):
        psd = {}
        for net in point["read"] if point["noise"] else ():
            psd[net] = spectrum(folder / f"{name}_{net}_{j}.psd")
        found.append({"idc": {net: values[f"idc_{net}_{j}"] for net in point["read"]},
                      "y": {(drive, net): complex(values[f"yr_{drive}_{net}_{j}"], values[f"yi_{drive}_{net}_{j}"])
                            for drive in point["drive"] for net in point["read"]},
                      "psd": psd})
    return found


def spectrum(path):
    """(f, PSD) from a wrdata file of onoise_spectrum (which holds the root of the PSD)."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 10 or table.shape[1] != 2:
        raise spicerun.SimulationError(f"{path}: the noise spectrum is cut short")
    return table[:, 0], table[:, 1] ** 2


def weighted(f, psd, span, tail=True):
    """int psd(f) (sin(pi f T) / (pi f))^2 df over the sweep, T = span (log-log interpolation on a dense
    grid), plus, with tail, the part above the sweep with the PSD taken as flat there."""
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise spicerun.SimulationError("a noise spectrum holds a value that is not positive")
    grid = np.geomspace(f[0], f[-1], 40000)
    dense = np.exp(np.interp(np.log(grid), np.log(f), np.log(psd)))
    total = np.trapezoid(dense * (np.sin(np.pi * grid * span) / (np.pi * grid)) ** 2, grid)
    return total + (psd[-1] / (2 * np.pi ** 2 * f[-1]) if tail else 0.0)


def gains(rate):
    """w_j = exp(-(g/C dt) summed from the middle of step j to the window's end), rate_j = g/C * dt of step j;
    and w_a, from the window's opening."""
    w = np.exp(-(rate / 2 + np.concatenate([np.cumsum(rate[::-1])[::-1][1:], [0.0]])))
    return w, w[0] * np.exp(-rate[0] / 2)


def node_sigma(found, net, t_a, t_c, slew, kelvin):
    """One switching node from its held points: {'sigma', 'window', 'cap', 'current', 'conductance' (the white
    level at the last point as 4kT g), 'w', 'times', 'idc'}."""
    span, step = t_c - t_a, (t_c - t_a) / POINTS
    y = np.array([point["y"][(net, net)] for point in found])
    caps, conds = y.imag / (2 * np.pi * AC), y.real
    if np.any(caps <= 0):
        raise spicerun.SimulationError(f"{net}: a capacitance from .ac is not positive")
    w, w_a = gains(conds[:POINTS] / caps[:POINTS] * step)
    white = np.array([weighted(*found[j]["psd"][net], span) / (span / 2) for j in range(POINTS)])
    sigma_q = np.sqrt(BOLTZMANN * kelvin * caps[0] * w_a ** 2 + np.sum(w ** 2 * white * step / 2))
    return {"sigma": sigma_q / (caps[-1] * slew), "window": span, "cap": caps[-1], "current": caps[-1] * slew,
            "conductance": white[-1] / (4 * BOLTZMANN * kelvin), "w": w, "times": t_a + (np.arange(POINTS) + 0.5) * step, "idc": abs(found[-1]["idc"][net])}


def switching_nodes(name, vdd, kelvin, lines, head, circuit, t, wave, held, nodes):
    """One held deck for several switching nodes of one circuit: {key: node_sigma(...)}.
    nodes = [(key, net, input node, input rises)]; held = {deck net: transient node}."""
    points, spans = [], {}
    for key, net, source, rises in nodes:
        node = wave[held[net]]
        t_a = opening(t, wave[source], vdd, rises)
        keep = t >= t_a
        t_c = crossing(t[keep], node[keep], vdd / 2, "fall" if rises else "rise", 1)
        spans[key] = (len(points), t_a, t_c, abs(slope(t, node, t_c)))
        times = list(t_a + (np.arange(POINTS) + 0.5) * (t_c - t_a) / POINTS) + [t_c]
        for j, time in enumerate(times):
            points.append({"held": {name: float(np.interp(time, t, wave[node])) for name, node in held.items()},
                           "read": [net], "drive": [net], "noise": j < POINTS})
    found = held_deck(name, vdd, lines, head, circuit, points)
    return {key: node_sigma(found[spans[key][0]:spans[key][0] + POINTS + 1], net, *spans[key][1:], kelvin)
            for key, net, _, _ in nodes}


def arbiter(vdd, kelvin, lines, head, circuit, t, wave, held, nets):
    """The arbiter's input-referred time noise (see the docstring) from the near-balanced conversion:
    {'sigma', 'window', 'cap' (mean C_d), 'gain' (w at the window's opening)}."""
    a, b = nets
    t_a = min(opening(t, wave[held["s_out"]], vdd, True), opening(t, wave[held["p_out"]], vdd, True))
    keep = t >= t_a
    apart = np.abs(wave[held[a]] - wave[held[b]])[keep] >= PART * vdd
    if not np.any(apart):
        raise spicerun.SimulationError("the arbiter's decision nodes never part in the near-balanced conversion")
    t_d = t[keep][int(np.argmax(apart))]
    span, step = t_d - t_a, (t_d - t_a) / ARB_POINTS
    times = t_a + (np.arange(ARB_POINTS) + 0.5) * step
    points = [{"held": {name: float(np.interp(time, t, wave[node])) for name, node in held.items()},
               "read": [a, b], "drive": [a, b, "s_out"], "noise": True} for time in times]
    found = held_deck("arbiter", vdd, lines, head, circuit, points)
    yd = np.array([(p["y"][(a, a)] - p["y"][(b, a)] + p["y"][(b, b)] - p["y"][(a, b)]) / 2 for p in found])
    caps, conds = yd.imag / (2 * np.pi * AC), yd.real
    if np.any(caps <= 0):
        raise spicerun.SimulationError("the arbiter's differential capacitance from .ac is not positive")
    w, w_a = gains(conds / caps * step)
    pull = np.array([-(p["y"][("s_out", a)] - p["y"][("s_out", b)]).real for p in found])   # G_j
    edge = np.array([slope(t, wave[held["s_out"]], time) for time in times])                 # dV_D/dt
    signal = abs(np.sum(w * pull * edge * step))
    white = np.array([sum(weighted(*p["psd"][net], span) for net in nets) / (span / 2) for p in found])
    sigma_q = np.sqrt(2 * BOLTZMANN * kelvin * caps[0] * w_a ** 2 + np.sum(w ** 2 * white * step / 2))
    return {"sigma": sigma_q / signal, "window": span, "cap": float(np.mean(caps)), "gain": float(w_a)}


def impulse_check(vdd, head, node):
    """(x, out): the shift of the start cell's x crossing, and of its output s2, when DQ is taken from x at
    the middle of x's window, over the shift that node_sigma's sensitivity predicts there."""
    j = POINTS // 2
    at, expected = node["times"][j], DQ * node["w"][j] / node["current"]
    probe_line = STAGE_2.replace(" vdl_stage", " x_probe n_1 n_2 n_3 vdl_stage_probe")   # the start cell's x first
    jobs = []
    for name, amp in (("impulse_none", 0.0), ("impulse", DQ / 1e-12)):     # 1 ps of current: DQ
        body = transient(vdd, [slice_.TAPS], ["s2", "x_probe"], 0.9e-9).replace(STAGE_2, probe_line)
        pulse = f"iimpulse x_probe 0 pulse(0 {amp:g} {at:.6g} 0.5p 0.5p 0.5p 1)"
        jobs.append((name, "\n".join(head) + "\n" + body + "\n" + pulse + "\n"))
    shifts = []
    for raw in run_transients(jobs):
        shifts.append((crossing(raw["time"], raw["v(x_probe)"], vdd / 2, "fall", 1),
                       crossing(raw["time"], raw["v(s2)"], vdd / 2, "rise", 1)))
    (x0, s0), (x1, s1) = shifts
    return (x0 - x1) / expected, (s0 - s1) / expected


def delay_per_volt(vdd):
    """{line: d(cell delay)/dV (s/V)} from the slice with the lines stepped +-SHIFT (a start and a stop line
    in each deck: t1 follows the start lines alone, t2 the stop lines)."""
    pairs = (("vbn_s", "vbn_p"), ("vbp_s", "vbp_p"))
    jobs = [(f"shift_{start}_{stop}_{'up' if sign > 0 else 'down'}",
             transient(vdd, [slice_.TAPS], ["s1", "s2", "p1", "p2"], 1.9e-9, {start: sign * SHIFT, stop: sign * SHIFT}))
            for start, stop in pairs for sign in (+1, -1)]
    delays = []
    for raw in run_transients(jobs):
        edge = {node: crossing(raw["time"], raw[f"v({node})"], vdd / 2, "rise", 1) for node in ("s1", "s2", "p1", "p2")}
        delays.append((edge["s2"] - edge["s1"], edge["p2"] - edge["p1"]))
    found = {}
    for k, (start, stop) in enumerate(pairs):
        (up_1, up_2), (down_1, down_2) = delays[2 * k], delays[2 * k + 1]
        found[start] = (up_1 - down_1) / (2 * SHIFT)
        found[stop] = (up_2 - down_2) / (2 * SHIFT)
    return found


def bias_noise(vdd, per_volt, transit):
    """rms (s) of t_stop - t_start at the 40th stage from the bias lines' noise (see the docstring), all four
    lines as one ('sum'; 'sum_from_1e+04' and 'sum_from_1e+05' from 10 and 100 kHz), each line alone ({line: s})."""
    ps = 1e12
    weight = {line: (1 if line.endswith("_p") else -1) * STAGES * per_volt[line] for line in LINES}   # s/V
    stages = "\n".join(f"xload_{k} 0 0 s_{k} p_{k} q_{k} vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage" for k in range(ARRAY))
    adders = "\n".join(f"e_{line} sum_{k + 1} sum_{k} {line} 0 {weight[line] * ps:.6g}" for k, line in enumerate(LINES))
    outputs = {"sum": f"sum_{len(LINES)}", **{line: line for line in LINES}}
    runs = "\n".join(f"noise v({node}) iiref dec {PER_DECADE} {BIAS_BAND[0]:g} {BIAS_BAND[1]:g}\nsetplot previous\n"
                     f"wrdata bias_{key}.psd onoise_spectrum" for key, node in outputs.items())
    text = f"""vvdda vdda 0 {vdd}
iiref vdda iref dc 10u ac 1
{spicerun.trim_sources(MID, MID, vdd)}
xbias iref {spicerun.trim_pins()} vbn_s vbp_s vbn_p vbp_p vdda 0 tdc_bias
{slice_.bias_nodesets(MID, MID, vdd)}
{stages}
vsum_0 sum_0 0 0
{adders}
.control
{runs}
.endc
"""
    spicerun.run("bias_lines", spicerun.deck("noise: the bias lines, and their weighted sum in ps", text, levels=()))
    found = {}
    for key in outputs:
        f, psd = spectrum(spicerun.environment()[2] / f"bias_{key}.psd")
        scale = 1 / ps if key == "sum" else abs(weight[key])           # the sum is in ps, a line in volts
        # weighted() holds T^2 sinc^2 (pi f T): over T^2 it is the moving average's |H|^2
        found[key] = np.sqrt(weighted(f, psd, transit, tail=False)) / transit * scale
        if key == "sum":       # the same from 10 kHz and 100 kHz: how much of it is slow (flicker) noise
            for low in (1e4, 1e5):
                keep = f >= low * (1 - 1e-9)
                found[f"sum_from_{low:.0e}"] = np.sqrt(weighted(f[keep], psd[keep], transit, tail=False)) / transit * scale
    return found


def main():
    _, vdd, temp = spicerun.corner()
    kelvin = temp + 273.15
    ps = 1e12
    nets = stage_nets()
    inner = {role: "xstage_2." + net for role, net in nets.items()}
    lines = {line: value for line, value in slice_.bias_point(MID, MID, vdd).items() if line in LINES}
    stage_head = [probe("vdl_stage", [nets["start_x"], nets["stop_x"], nets["x1"], nets["x2"]])]
    inbuf_head = [probe("tdc_inbuf", ["sm", "pm"])]

    # the tap-time conversion (stop 1000 ps late: cells and buffer), then the near-balanced one
    taps_nodes = ["start", "stop", "xinbuf.sm", "xinbuf.pm", "s0", "p0", "s1", "p1", "s2", "p2",
                  inner["start_x"], inner["stop_x"]]
    (taps,) = run_transients([("taps", transient(vdd, [slice_.TAPS], taps_nodes, 1.9e-9))])
    t = taps["time"]
    wave = {node: taps[f"v({node})"] for node in taps_nodes}
    edge = {node: crossing(t, wave[node], vdd / 2, "rise", 1) for node in ("s1", "s2", "p1", "p2")}
    t1, t2 = edge["s2"] - edge["s1"], edge["p2"] - edge["p1"]
    launch = slice_.TAPS - (edge["p2"] - edge["s2"]) + slice_.TSU
    balanced_nodes = ["s1", "p1", "s2", "p2", inner["x1"], inner["x2"]]
    (balanced,) = run_transients([("balanced", transient(vdd, [launch], balanced_nodes, 1.4e-9))])

    # held-point decks: the stage under test with its next stage (and q's load) as in the slice; the buffer
    # with stage 1 on its outputs
    stage = f"""xdut s_in p_in s_out p_out q vbn_s vbp_s vbn_p vbp_p vdda 0 {' '.join(nets.values())} vdl_stage_probe
xnext s_out p_out s_3 p_3 q_3 vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage
xq q_load q vdda 0 sg13g2_buf_1"""
    stage_held = {"s_in": "s1", "p_in": "p1", nets["start_x"]: inner["start_x"], "s_out": "s2",
                  nets["stop_x"]: inner["stop_x"], "p_out": "p2"}
    inbuf = """xdut start stop s0 p0 vdda 0 sm pm tdc_inbuf_probe
xnext s0 p0 s_1 p_1 q_1 vbn_s vbp_s vbn_p vbp_p vdda 0 vdl_stage"""
    inbuf_held = {"start": "start", "stop": "stop", "sm": "xinbuf.sm", "s0": "s0", "pm": "xinbuf.pm", "p0": "p0"}
    parts = {}
    for chain, tap_in, tap_out in (("start", "s1", "s_out"), ("stop", "p1", "p_out")):
        nodes = [(f"{chain}_x", nets[f"{chain}_x"], tap_in, True), (f"{chain}_out", tap_out, inner[f"{chain}_x"], False)]
        parts.update(switching_nodes(f"cell_{chain}", vdd, kelvin, lines, stage_head, stage, t, wave, stage_held, nodes))
    for side, pin, mid, out in (("start", "start", "sm", "s0"), ("stop", "stop", "pm", "p0")):
        nodes = [(f"buffer_{mid}", mid, pin, True), (f"buffer_{out}", out, f"xinbuf.{mid}", False)]
        parts.update(switching_nodes(f"buffer_{side}", vdd, kelvin, lines, inbuf_head, inbuf, t, wave, inbuf_held, nodes))
    arb_held = {"s_in": "s1", "p_in": "p1", "s_out": "s2", "p_out": "p2", nets["x1"]: inner["x1"], nets["x2"]: inner["x2"]}
    b_wave = {node: balanced[f"v({node})"] for node in balanced_nodes}
    arb = arbiter(vdd, kelvin, lines, stage_head, stage, balanced["time"], b_wave, arb_held, (nets["x1"], nets["x2"]))
    ratio_x, ratio_out = impulse_check(vdd, stage_head, parts["start_x"])
    per_volt = delay_per_volt(vdd)
    bias = bias_noise(vdd, per_volt, STAGES * (t1 + t2) / 2)

    cells = ("start_x", "start_out", "stop_x", "stop_out")
    buffer = ("buffer_sm", "buffer_s0", "buffer_pm", "buffer_p0")
    sources = {"cell": np.sqrt(STAGES * sum(parts[key]["sigma"] ** 2 for key in cells)),
               "bias": bias["sum"],
               "arbiter": arb["sigma"],
               "buffer": np.sqrt(sum(parts[key]["sigma"] ** 2 for key in buffer))}
    total = np.sqrt(sum(value ** 2 for value in sources.values()))
    for key, part in parts.items():
        print(f"{key}_ps = {part['sigma'] * ps:.4f}")
        print(f"{key}_window_ps = {part['window'] * ps:.2f}")
        print(f"{key}_cap_ff = {part['cap'] * 1e15:.2f}")
        print(f"{key}_current_ua = {part['current'] * 1e6:.1f}")
        print(f"{key}_dc_current_ua = {part['idc'] * 1e6:.1f}")
        print(f"{key}_noise_ms = {part['conductance'] * 1e3:.2f}")
    print(f"arbiter_window_ps = {arb['window'] * ps:.2f}")
    print(f"arbiter_cap_ff = {arb['cap'] * 1e15:.2f}")
    print(f"arbiter_gain = {arb['gain']:.3f}")
    print(f"impulse_x_ratio = {ratio_x:.3f}")
    print(f"impulse_out_ratio = {ratio_out:.3f}")
    for line in LINES:
        print(f"delay_per_volt_{line}_ps_mv = {per_volt[line] * ps * 1e-3:.4f}")
        print(f"bias_{line}_alone_ps = {bias[line] * ps:.4f}")
    print(f"bias_from_10khz_ps = {bias['sum_from_1e+04'] * ps:.4f}")
    print(f"bias_from_100khz_ps = {bias['sum_from_1e+05'] * ps:.4f}")
    print(f"t1_ps = {t1 * ps:.3f}")
    print(f"t2_ps = {t2 * ps:.3f}")
    for key, value in sources.items():
        print(f"noise_{key}_ps = {value * ps:.4f}")
    print(f"noise_total_ps = {total * ps:.4f}")
    print(f"jitter_lsb = {total / LSB:.4f}")
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main)
