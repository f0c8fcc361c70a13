"""The drawn array's rails and bias lines with their resistance: a ladder between the stages.

The sign-off's own extraction is capacitance only and joins each rail into one ideal node (review W1). With
`parasitics = "rc"` Magic splits every net into pieces (NET, NET__*) joined by wire resistors: about 42,000 of
them for the drawn array, whose transient takes minutes. This keeps the resistance where it moves a figure, on
the supply rails and the bias lines, and drops it on every other net:

- every other net is one node again (its pieces joined, its resistors shorted), as in the capacitance-only
  extraction;
- on a kept net, the pieces that a stage's devices touch are joined into one node of that stage (a device
  belongs to the stage whose inner nets, xstage_K_* or xdummy_*, it also touches; in tdc_core also the input
  buffer's and the bias's, xinbuf_* and xbias_*); the port's own piece is the port; a kept net that is no port
  (tdc_core's bias lines) keeps its name on the pieces that the bias's devices touch; every other piece is an
  inner node of the rail's resistor network;
- the inner nodes are eliminated exactly (Kron reduction of the network's conductance matrix G, nodes split
  into kept k and inner i):

      G_red = G_kk - G_ki G_ii^-1 G_ik

  whose off-diagonal terms are the resistors of the ladder, R_ab = -1 / G_red[a, b], written where under
  1 Mohm; at DC the ladder draws from each terminal exactly what the whole network does;
- a capacitor or device on an inner piece (an end block's decoupling, a coupling capacitance) moves to the
  kept node nearest it through the wire (shortest path in ohms);
- capacitors between the same two nodes are summed, and each device's fingers joined as clivern.pex does.

The report prints, for each kept net, the DC resistance from its port (or the bias) to each stage's node with
the other terminals open (R_k = [G_red without the port]^-1 [k, k]).

    python3 -m clivern.rails build/extracted/vdl_array.spice build/pex/vdl_array.spice

`--full` writes the whole RC extraction instead, every net with its resistors, the piece that most devices
touch on each net renamed to the net itself, so that a deck's probes and .nodeset lines find it: the reference
against which the ladder was checked once (docs/failures.md), too slow for CI.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components, dijkstra
from scipy.sparse.linalg import splu

from clivern import pex

KEPT = ("vdda", "vss", "vddd", "vbn_s", "vbp_s", "vbn_p", "vbp_p")
# The blocks whose devices a kept net's pieces are joined by: the array's stages (at the top of vdl_array, or
# under xarray in tdc_core), and tdc_core's input buffer and bias
STAGE = re.compile(r"^((?:xarray_)?(?:xstage_\d+|xdummy_head|xdummy_tail)|xinbuf|xbias)_")
# A kept net that is not a port of the cell (tdc_core's bias lines) is referred to the block that drives it
DRIVER = "xbias"
G_MIN = 1e-6  # siemens: a ladder resistor over 1 Mohm is left out
TIE = 1e12    # ohm: a resistor this large between two nets is Magic's tie of a floating net, not wire


def base(node):
    """The net a Magic piece belongs to: NET__label12xt3 and NET__a_1_2n4 are pieces of NET."""
    return node.split("__", 1)[0]


def stage_order(name):
    """Sort key: the buffer and the bias, the head dummy, stages 1 to 40, the tail dummy."""
    if name.endswith("xdummy_head"):
        return -1
    if name.endswith("xdummy_tail"):
        return 10 ** 6
    found = re.search(r"xstage_(\d+)$", name)
    return int(found[1]) if found else -2


def parse(lines):
    """(subckt line, devices, capacitors, resistors) of a flat Magic extraction: devices as (name, nodes, rest),
    capacitors and resistors as (name, a, b, value)."""
    head, devices, caps, res = None, [], [], []
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise pex.NetlistError("continuation lines are not read here: " + line)
        kind = fields[0][0].upper()
        if fields[0].lower() == ".subckt":
            head = line
        elif fields[0].lower() == ".ends":
            continue
        elif kind == "X":
            params = [k for k, f in enumerate(fields) if "=" in f]
            end = params[0] if params else len(fields)
            devices.append((fields[0], fields[1:end - 1], " ".join(fields[end - 1:])))
        elif kind in "CR" and len(fields) == 4:
            (caps if kind == "C" else res).append((fields[0], fields[1], fields[2], pex.value(fields[3])))
        else:
            raise pex.NetlistError(f"a line this reading does not know: {line!r}")
    if head is None:
        raise pex.NetlistError("no .subckt line")
    return head, devices, caps, res


def stage_of(nodes):
    """The one stage whose inner nets the device touches, or None."""
    found = {m[1] for n in nodes if base(n) not in KEPT and (m := STAGE.match(base(n)))}
    return found.pop() if len(found) == 1 else None


def reduce_net(net, pieces, res, devices, port=True):
    """The ladder of one kept net: ({piece: kept node name}, [(a, b, ohm)], {stage: ohm from the port}). A net
    that is no port is referred to its driver's pieces (DRIVER), which then keep the net's own name."""
    index = {p: k for k, p in enumerate(sorted(pieces))}
    votes = defaultdict(lambda: defaultdict(int))
    for _, nodes, _ in devices:
        if (stage := stage_of(nodes)) is not None:
            for n in nodes:
                if n in index:
                    votes[n][stage] += 1
    if port and net not in index:
        raise pex.NetlistError(f"{net}: the port's own piece is not in the extraction")
    term = {net: net} if port else {}
    for piece, count in votes.items():
        if piece != net or not port:
            group = max(count, key=count.get)
            term[piece] = net if not port and group == DRIVER else f"{net}_{group}"
    if net not in term.values():
        raise pex.NetlistError(f"{net}: no piece of it touches {DRIVER}, the block that drives it")
    names = [net] + sorted(set(term.values()) - {net}, key=lambda n: stage_order(n[len(net) + 1:]))
    slot = {name: k for k, name in enumerate(names)}
    inner = [p for p in index if p not in term]
    where = {p: slot[term[p]] for p in term}
    where.update({p: len(names) + k for k, p in enumerate(inner)})
    size = len(names) + len(inner)

    a = np.array([where[r[1]] for r in res])
    b = np.array([where[r[2]] for r in res])
    g = 1.0 / np.array([max(r[3], 1e-6) for r in res])
    keep = a != b
    a, b, g = a[keep], b[keep], g[keep]
    G = coo_matrix((np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
                   shape=(size, size)).tocsr()
    parts, label = connected_components(abs(G), directed=False)
    if len(set(label[: len(names)])) != 1:
        raise pex.NetlistError(f"{net}: the stages' pieces are not all joined to the port by the wire")
    alive = np.flatnonzero(label[len(names):] == label[0]) + len(names)
    k_idx = np.arange(len(names))
    G_kk = G[k_idx][:, k_idx].toarray()
    if alive.size:
        G_ii = G[alive][:, alive].tocsc()
        G_ik = G[alive][:, k_idx].toarray()
        G_red = G_kk - G_ik.T @ splu(G_ii).solve(G_ik)
    else:
        G_red = G_kk
    ladder = [(names[i], names[j], -1.0 / G_red[i, j]) for i in range(len(names)) for j in range(i + 1, len(names))
              if -G_red[i, j] > G_MIN]
    from_port = np.diag(np.linalg.inv(G_red[1:, 1:]))
    to_stage = {names[k + 1][len(net) + 1:]: float(from_port[k]) for k in range(len(names) - 1)}

    # inner pieces go to the kept node nearest through the wire (ohms), for what they carry besides wire
    dist = dijkstra(abs(coo_matrix((1.0 / g, (a, b)), shape=(size, size)).tocsr()), directed=False,
                    indices=k_idx, min_only=True, return_predecessors=True)
    sources = dist[2]
    mapping = dict(term)
    for p in inner:
        s = sources[where[p]]
        mapping[p] = names[s] if s >= 0 else net
    return mapping, ladder, to_stage


def reduce(lines):
    """The reduced netlist's lines and the report {net: {stage: ohm}}."""
    head, devices, caps, res = parse(lines)
    ports = head.split()[2:]
    nodes = set()
    for _, ns, _ in devices:
        nodes.update(ns)
    for _, x, y, _ in caps + res:
        nodes.update((x, y))
    mapping, ladders, report = {}, [], {}
    for net in KEPT:
        pieces = {n for n in nodes if base(n) == net}
        if not pieces:
            continue
        m, ladder, to_stage = reduce_net(net, pieces, [r for r in res if base(r[1]) == net], devices, net in ports)
        mapping.update(m)
        ladders += ladder
        report[net] = to_stage
    # Magic ties a net that no device touches (a floating piece of metal) to ground through 1e15 ohm: kept as is
    ties = [r for r in res if base(r[1]) != base(r[2]) and r[3] >= TIE]
    crossing = [r for r in res if base(r[1]) != base(r[2]) and r[3] < TIE]
    if crossing:
        raise pex.NetlistError(f"a wire resistor joins two nets: {crossing[0]}")
    node = lambda n: mapping.get(n, base(n))
    out = [head]
    for name, ns, rest in devices:
        out.append(" ".join([name] + [node(n) for n in ns] + [rest]))
    summed = defaultdict(float)
    for _, x, y, c in caps:
        x, y = node(x), node(y)
        if x != y:
            summed[tuple(sorted((x, y)))] += c
    out += [f"Cw{k} {x} {y} {c:.6g}" for k, ((x, y), c) in enumerate(sorted(summed.items()))]
    out += [f"Rl{k} {x} {y} {r:.6g}" for k, (x, y, r) in enumerate(ladders)]
    out += [f"{name} {node(x)} {node(y)} {r:.6g}" for name, x, y, r in ties]
    out.append(head.split()[0].replace(".subckt", ".ends").replace(".SUBCKT", ".ENDS") + " " + head.split()[1])
    return pex.merge(out), report


def full(lines):
    """The RC extraction whole, with one piece of each net (the one most device terminals touch) named as the net."""
    head, devices, caps, res = parse(lines)
    ports = set(head.split()[2:])
    touches = defaultdict(lambda: defaultdict(int))
    for _, nodes, _ in devices:
        for n in nodes:
            touches[base(n)][n] += 1
    rename = {}
    for net, pieces in touches.items():
        if net not in ports and net not in pieces:
            rename[max(pieces, key=pieces.get)] = net
    node = lambda n: rename.get(n, n)
    out = [head] + [" ".join([name] + [node(n) for n in ns] + [rest]) for name, ns, rest in devices]
    out += [f"{name} {node(a)} {node(b)} {v:.6g}" for name, a, b, v in caps + res]
    out.append(".ends " + head.split()[1])
    return out


def main(argv):
    whole = "--full" in argv
    argv = [a for a in argv if a != "--full"]
    if len(argv) != 3:
        print("usage: python3 -m clivern.rails [--full] MAGIC_RC_EXTRACTION OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if whole:
        target.write_text(f"* generated by clivern.rails --full from {source} (Magic's RC extraction whole, one piece "
                          "of each net named as the net)\n" + "\n".join(full(source.read_text().splitlines())) + "\n")
        return 0
    lines, report = reduce(source.read_text().splitlines())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by clivern.rails from {source} (Magic's RC extraction: the rails and bias lines "
                      "reduced to a ladder between the stages, every other net one node, each device's fingers joined)\n"
                      + "\n".join(lines) + "\n")
    ladder = sum(line.startswith("Rl") for line in lines)
    print(f"{target}: {ladder} ladder resistors on {len(report)} nets")
    for net, to_stage in report.items():
        values = {stage_order(s): r for s, r in to_stage.items() if re.search(r"xstage_\d+$", s)}
        if not values:
            print(f"rail {net}: no stage on it")
            continue
        print(f"rail {net}: pin to stage 1 {values[1]:.3f} ohm, to stage 40 {values[40]:.3f} ohm, least "
              f"{min(values.values()):.3f}, most {max(values.values()):.3f}, spread "
              f"{max(values.values()) - min(values.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
