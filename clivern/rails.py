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

  whose off-diagonal terms are the resistors of the ladder, R_ab = -1 / G_red[a, b]; at DC that dense ladder
  draws from each terminal exactly what the whole network does;
- the dense ladder is then made sparse (review W7): G_red joins every pair of its ~43 nodes, about 5400
  resistors over the six nets (4000 over 1 Mohm), which made the whole-circuit decks 1.4 times slower. What it
  says is the effective resistance between every two of its nodes (these fix a connected network's
  conductance matrix), so also from the port to each stage. Two steps, each checked against that, within
  TOL (1 %) for every pair:
  * a net whose resistance from the port is a tree's (a bias line: one wire from the port, each stage on a
    tap of it) is written as that tree, exactly: with the port grounded, R[k, l] is the resistance of the
    path that stages k and l share, so the branch points and their resistors follow from R (tree());
    2 resistors a stage where G_red had 21, and the same effective resistances to rounding;
  * any other net (vdda and vss: the straps over the rails make a mesh) keeps G_red less its smallest
    conductances, smallest first, as many as keep every effective resistance within TOL; leaving a
    conductance out never lowers an effective resistance (Rayleigh's monotonicity), so the largest change
    grows with each one left out, and the count is found by bisection (sparsify());
- a capacitor or device on an inner piece (an end block's decoupling, a coupling capacitance) moves to the
  kept node nearest it through the wire (shortest path in ohms);
- capacitors between the same two nodes are summed, and each device's fingers joined as clivern.pex does.

The report prints the ladder's resistor count before and after it is made sparse, the largest change that
leaving them out makes to the resistance from a port (or the bias) to a stage and between any two nodes, and,
for each kept net, the sparse ladder's DC resistance from its port (or the bias) to each stage's node with the
other terminals open (R_k = [G without the port]^-1 [k, k]).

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
TOL = 0.01    # the sparse ladder keeps every effective resistance between two of its nodes within 1 % of the dense one's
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
    edges, extra, change = sparse_ladder(G_red)
    names_all = names + [f"{net}_w{k}" for k in range(extra)]  # a tree's branch points along the wire
    ladder = [(names_all[i], names_all[j], r) for i, j, r in edges]
    from_port = np.diag(np.linalg.inv(terminals(edges, len(names), extra)[1:, 1:]))
    to_stage = {names[k + 1][len(net) + 1:]: float(from_port[k]) for k in range(len(names) - 1)}

    # inner pieces go to the kept node nearest through the wire (ohms), for what they carry besides wire
    dist = dijkstra(abs(coo_matrix((1.0 / g, (a, b)), shape=(size, size)).tocsr()), directed=False,
                    indices=k_idx, min_only=True, return_predecessors=True)
    sources = dist[2]
    mapping = dict(term)
    for p in inner:
        s = sources[where[p]]
        mapping[p] = names[s] if s >= 0 else net
    return mapping, ladder, to_stage, change


def effective(G):
    """The effective resistance between every two nodes of a connected network of conductance matrix G, node 0
    as reference: (R from node 0 to each other node, R between each pair of the others as an upper triangle)."""
    Z = np.linalg.inv(G[1:, 1:])
    d = np.diag(Z)
    return d, (d[:, None] + d[None, :] - 2 * Z)[np.triu_indices(len(d), 1)]


def sparsify(G, tol=TOL):
    """(G with its smallest conductances left out, change): as many left out, smallest first, as keep every
    effective resistance between two nodes within tol of G's own; change is {"dense": resistors in G,
    "sparse": resistors left, "pin": largest relative change of a resistance from node 0 (the port),
    "pair": largest relative change of any pair's}."""
    upper = np.triu_indices(len(G), 1)
    g = -G[upper]
    order = np.argsort(g)
    order = order[g[order] > 0]
    to_port, between = effective(G)

    def without(count):
        out = G.copy()
        i, j, gone = upper[0][order[:count]], upper[1][order[:count]], g[order[:count]]
        np.add.at(out, (i, j), gone)
        np.add.at(out, (j, i), gone)
        np.add.at(out, (i, i), -gone)
        np.add.at(out, (j, j), -gone)
        return out

    def worst(count):
        if np.linalg.matrix_rank(without(count)[1:, 1:]) < len(G) - 1:
            return np.inf, np.inf  # the network would fall apart
        port, pair = effective(without(count))
        pin = float(np.max(np.abs(port / to_port - 1)))
        return pin, max(pin, float(np.max(np.abs(pair / between - 1)))) if pair.size else pin

    low, high = 0, len(order)  # worst(low) is within tol; the largest such count lies in [low, high]
    while low < high:
        middle = (low + high + 1) // 2
        if worst(middle)[1] < tol:
            low = middle
        else:
            high = middle - 1
    pin, pair = worst(low)
    return without(low), {"dense": len(order), "sparse": len(order) - low, "pin": pin, "pair": pair}


def conductance(edges, size):
    """The conductance matrix of resistors [(i, j, ohm)] on nodes 0 .. size - 1."""
    G = np.zeros((size, size))
    for i, j, r in edges:
        G[i, i] += 1.0 / r
        G[j, j] += 1.0 / r
        G[i, j] -= 1.0 / r
        G[j, i] -= 1.0 / r
    return G


def terminals(edges, count, extra):
    """The conductance matrix seen at the first `count` nodes of a network whose `extra` last nodes are inner
    (Kron reduction)."""
    G = conductance(edges, count + extra)
    if not extra:
        return G
    k, i = slice(0, count), slice(count, count + extra)
    return G[k, k] - G[k, i] @ np.linalg.solve(G[i, i], G[i, k])


class NotATree(Exception):
    """The resistances from the port do not come from a tree of resistors."""


def tree(S, eps=1e-6):
    """([(i, j, ohm)], extra): the tree of resistors, if there is one, whose port-grounded resistance matrix is S.

    In a tree rooted at the port (node 0), S[k, l] = the resistance of the path that k and l share from the
    port, and S[k, k] that of k's whole path: the terminals part where their paths part. Built from the top:
    the least shared resistance m among a set of terminals is a branch point at that depth, the set splits
    into groups that share more than m, and each group is built below it. Terminal k is node k + 1; the
    branch points are nodes len(S) + 1 onwards (extra of them). Raises NotATree where a set does not split so
    (a mesh), or two terminals would be one node."""
    size = [len(S) + 1]
    edges = []
    tol = eps * float(np.max(np.diag(S)))

    def build(group, parent, depth):
        if len(group) == 1:
            k = group[0]
            edges.append((parent, k + 1, S[k, k] - depth))
            return
        m = min(S[k, l] for n, k in enumerate(group) for l in group[n + 1:])
        on = [k for k in group if S[k, k] <= m + tol]  # a terminal that is itself the branch point
        if len(on) > 1:
            raise NotATree("two terminals at one point")
        if on:
            node = on[0] + 1
        elif m > depth + tol:
            node = size[0]
            size[0] += 1
        else:
            node = parent
        if node != parent:
            if m - depth <= tol:
                raise NotATree("a terminal on its parent")
            edges.append((parent, node, m - depth))
        left = [k for k in group if k + 1 != node]
        while left:
            part = [left.pop(0)]
            todo = list(part)
            while todo:
                x = todo.pop()
                joined = [y for y in left if S[x, y] > m + tol]
                left = [y for y in left if y not in joined]
                part += joined
                todo += joined
            if len(part) == len(group):
                raise NotATree("a set that shares more than its least shared path")
            build(sorted(part), node, m)

    build(list(range(len(S))), 0, 0.0)
    return edges, size[0] - len(S) - 1


def sparse_ladder(G, tol=TOL):
    """(edges [(i, j, ohm)] on G's nodes and `extra` inner nodes after them, extra, change) for the dense
    reduced network G (node 0 the port): the tree of resistors that G is, where it is one (a bias line: a wire
    from the port with a tap to each stage), every effective resistance within tol of G's; else G with its
    smallest conductances left out (sparsify). change as sparsify's, with "tree" True or False."""
    to_port, between = effective(G)
    try:
        edges, extra = tree(np.linalg.inv(G[1:, 1:]))
        port, pair = effective(terminals(edges, len(G), extra))
        pin = float(np.max(np.abs(port / to_port - 1)))
        pair = max(pin, float(np.max(np.abs(pair / between - 1)))) if pair.size else pin
        if pair < tol:
            dense = int(np.count_nonzero(G[np.triu_indices(len(G), 1)] < 0))
            return edges, extra, {"dense": dense, "sparse": len(edges), "pin": pin, "pair": pair, "tree": True}
    except NotATree:
        pass
    G_sparse, change = sparsify(G, tol)
    edges = [(i, j, -1.0 / G_sparse[i, j]) for i in range(len(G)) for j in range(i + 1, len(G)) if G_sparse[i, j] < 0]
    return edges, 0, dict(change, tree=False)


def reduce(lines):
    """The reduced netlist's lines, the report {net: {stage: ohm}} of the sparse ladder and what making it sparse
    changed, {net: sparsify's change}."""
    head, devices, caps, res = parse(lines)
    ports = head.split()[2:]
    nodes = set()
    for _, ns, _ in devices:
        nodes.update(ns)
    for _, x, y, _ in caps + res:
        nodes.update((x, y))
    mapping, ladders, report, changes = {}, [], {}, {}
    for net in KEPT:
        pieces = {n for n in nodes if base(n) == net}
        if not pieces:
            continue
        m, ladder, to_stage, change = reduce_net(net, pieces, [r for r in res if base(r[1]) == net], devices,
                                                 net in ports)
        mapping.update(m)
        ladders += ladder
        report[net] = to_stage
        changes[net] = change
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
    return pex.merge(out), report, changes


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
    lines, report, changes = reduce(source.read_text().splitlines())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by clivern.rails from {source} (Magic's RC extraction: the rails and bias lines "
                      "reduced to a ladder between the stages, every other net one node, each device's fingers joined)\n"
                      + "\n".join(lines) + "\n")
    ladder = sum(line.startswith("Rl") for line in lines)
    dense = sum(c["dense"] for c in changes.values())
    print(f"{target}: {ladder} ladder resistors on {len(report)} nets, {dense} before the ladder was made sparse; "
          f"largest change of a resistance from the pin {100 * max(c['pin'] for c in changes.values()):.3f} %, "
          f"between any two nodes {100 * max(c['pair'] for c in changes.values()):.3f} % (limit {100 * TOL:g} %)")
    for net, to_stage in report.items():
        c = changes[net]
        print(f"rail {net}: {c['sparse']} of {c['dense']} resistors kept; largest change from the pin "
              f"{100 * c['pin']:.3f} %, between two nodes {100 * c['pair']:.3f} %")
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
