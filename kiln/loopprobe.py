"""Loop probes for Tian's double injection, inserted into a copy of a netlist: the schematic
or its parasitic extraction, by one rule.

A probe breaks a loop at a terminal (the gate, say) of one or more schematic instances. The
devices are found by what they are, not by name, so that the same call works on Magic's flat
extraction, where the instances are one line per finger named ``X0 .. Xn``, W/L are per finger
in um, and the nets are split into sub-nodes (``<net>.t3``, ``<net>.n12``) joined by parasitic
R and C. ``kiln.pairs.match`` matches the extraction to the schematic as LVS does (parallel
fingers merged, nets coloured by refinement from the ports) and gives each schematic net its
extracted net and each schematic device its extracted lines: the fingers whose model and L
are M's, whose gate and body nets are M's, and whose channel ends are M's drain and source
nets in either order (a sub-node's net is the R-connected net it belongs to: its name before
the first '.'). Their widths must add up to M's W (the project's W is the total over nf
fingers): if not, the netlist does not hold M as the schematic draws it, and the probe
refuses. On the schematic the instance is the line of that name.

Where the break goes (``mode="wire"``, the default). The gate net is a graph: its sub-nodes,
joined by the R and C elements that have both ends on the net; every device terminal on the
net hangs from its sub-node as a leaf, the probed gates (T) and all the others (O: the
drivers, other gates; a port counts as O). The break is at the node v nearest to T whose
removal cuts every T from every O: the single wire that feeds the gates, as a designer would
place a probe. The elements from v into T's side (and any T on v itself) move to a new node
p, a 0 V source joins p (+, load side) to v, a 0 A source injects into v (driver side). All
of T's side - the gate fingers, their poly, the strap and the wire up to v, with all their R
and C - stays in the loop on the load side; v's own C stays on the driver side, where it is.
Nothing parasitic is left out: the probe is an ideal 0 V source in a wire that the circuit
already has, so the loop gain is the extracted circuit's. On the schematic each net is a
single node, v is the gate net itself and T its gate terminals: the probe of ``probed`` as it
always was (the gates moved to ``<net>_pr<tag>``).

Where there is no such node (drivers tapping a mesh of gate straps at several places), the
fallback is ``mode="fingers"``: every probed gate terminal moves to one new node p, and the
probe joins p to the net's sub-node nearest the gates: the one whose largest effective
resistance to a gate's sub-node is the least (from the net's R). Left out of the loop is then
the R between the individual gates and v (poly and strap: a few hundred ohm a finger), in
series with each finger's gate capacitance: a pole at 1 / (2 pi R_g C_gg) per finger, which
the loop no longer sees. For M2A (20 fingers, W/L 10/0.5 um, C_gg ~ 45 fF a finger; the
extraction's poly is ~670 ohm a finger, contacted at both ends: ~170 ohm to its middle) that
pole is near 20 GHz, against a 0.27 GHz crossover driven from the loop amplifier's output
(a few kohm): atan(0.27 / 20) ~ 1 deg at most. Measured on the reduced extraction at tt: the
fallback reads 50.3 deg where the wire break reads 49.6 (CMFB: 64.21 against 64.22).
``mode`` may also be forced, as the tests do to measure that difference.
"""
from collections import defaultdict
from pathlib import Path

import numpy as np

from . import pairs, pex
from .lvs import _logical_lines, strip_floating
from .netlist import subckt


class ProbeError(ValueError):
    pass


def _block(lines, top, path):
    """(first body line, .ends line) of ``.subckt top``."""
    start = None
    for i, ln in enumerate(lines):
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == top:
            start = i + 1
        elif start is not None and tok and tok[0].lower().startswith(".ends"):
            return start, i
    raise ProbeError(f"{path}: no .subckt {top} ... .ends")


def _fingers(ext, dev, nets, devmap, path):
    """Extracted instance names of the fingers of schematic device ``dev`` (kiln.netlist
    Device) and the check that their widths add up to its W."""
    if len(dev.nets) != 4 or "fet" not in dev.model:
        raise ProbeError(f"{path}: X{dev.name} is a {dev.model}; a probe breaks a MOS terminal")
    lines = devmap.get(dev.name, [])
    width = sum(p.get("w", 0.0) * p.get("m", 1.0) for _, _, _, p in lines)
    d, g, s, b = dev.nets
    ok = all(model == dev.model and abs(p.get("l", -1) - dev.params["L"]) < 1e-3
             and [ext.net[x] for x in (nodes[1], nodes[3])] == [nets[g], nets[b]]
             and sorted(ext.net[x] for x in (nodes[0], nodes[2])) == sorted((nets[d], nets[s]))
             for _, model, nodes, p in lines)
    if not lines or not ok or abs(width - dev.params["W"]) > 1e-3 * dev.params["W"]:
        raise ProbeError(f"{path}: X{dev.name} ({dev.model} W={dev.params['W']:g} "
                         f"L={dev.params['L']:g}, nets d={d} g={g} s={s} b={b}) found as "
                         f"{len(lines)} line(s) of total W={width:g}: the netlist does not hold "
                         "the schematic's device (run LVS on it)")
    return {name for name, _, _, _ in lines}


def _net_graph(lines, span, on_net):
    """The intra-net elements of a net (``on_net(node)``: is it one of its sub-nodes): the
    adjacency of its sub-nodes through R and C elements with both ends on it, those element
    ends [(line, token, node, other node)], and its device terminals [(line, token, node)]."""
    adj = defaultdict(set)
    ends, terms = [], []
    for i in range(*span):
        tok = lines[i].split("$")[0].split()
        if not tok or tok[0][0] in "*.":
            continue
        k = tok[0][0].lower()
        if k in "rc" and len(tok) >= 3:
            a, c = tok[1], tok[2]
            if on_net(a) and on_net(c) and a != c:
                adj[a].add(c)
                adj[c].add(a)
                ends += [(i, 1, a, c), (i, 2, c, a)]
        elif k in "xmdq":
            pos = [t for t in tok[1:] if "=" not in t]
            for j, n in enumerate(pos[:-1] if k == "x" else pos):
                if on_net(n):
                    terms.append((i, j + 1, n))
    return adj, ends, terms


def _wire_break(adj, tnodes, onodes):
    """The node nearest the probed terminals that cuts them from every other terminal, and the
    set of sub-nodes on their side; None if the net has none."""
    best = None
    for v in sorted(set(adj) | tnodes):
        start = tnodes - {v}
        seen, stack = set(start), list(start)
        while stack:
            n = stack.pop()
            for m in adj[n]:
                if m != v and m not in seen:
                    seen.add(m)
                    stack.append(m)
        if seen & onodes:
            continue
        if start and not (adj[v] & seen):
            continue               # v does not feed T's side at all
        if best is None or len(seen) < len(best[1]):
            best = (v, seen)
    return best


def _nearest(rs, on_net, tnodes):
    """The net's sub-node whose largest effective resistance to the sub-nodes ``tnodes`` is
    the least (then the least sum): the centre of the gates, the one that leaves the least R
    between it and the farthest gate. ``rs``: the netlist's [(a, b, ohm)]."""
    nodes, g = {}, []
    for a, b, r in rs:
        if on_net(a) and on_net(b) and a != b:
            for n in (a, b):
                nodes.setdefault(n, len(nodes))
            g.append((nodes[a], nodes[b], 1.0 / max(r, 1e-9)))
    if not nodes:
        return min(tnodes)
    lap = np.zeros((len(nodes), len(nodes)))
    for a, b, c in g:
        lap[a, a] += c
        lap[b, b] += c
        lap[a, b] -= c
        lap[b, a] -= c
    pinv = np.linalg.pinv(lap)
    t = [nodes[n] for n in tnodes if n in nodes]
    d = np.diag(pinv)
    reff = {n: [d[k] + d[j] - 2 * pinv[k, j] for j in t] for n, k in nodes.items()}
    return min(reff, key=lambda n: (round(max(reff[n]), 6), sum(reff[n]), n))


def probed(src, dst, probes, schematic, top, mode="wire"):
    """Copy ``src`` (the schematic or an extraction of it) to ``dst`` with a loop probe at
    each (tag, schematic instances, token index of the broken terminal in an X line: 2 = a
    MOS gate). The instances' terminal net is broken as the module's docstring says; the
    probe is ``Vpr<tag> p v dc 0 ac 0`` (p: the load side) and ``Ipr<tag> 0 v dc 0 ac 0``,
    inside ``.subckt top``. Returns (dst, {tag: {"net", "v", "p", "mode", "fingers",
    "moved"}})."""
    src, schematic = Path(src), Path(schematic)
    lines = _logical_lines(strip_floating(src.read_text(errors="replace")))
    span = _block(lines, top, src)
    sch_ports, sch_devs = subckt(schematic, top)
    sdev = {d.name: d for d in sch_devs}
    if src.resolve() == schematic.resolve():
        ext = None
        nets = {n: n for d in sch_devs for n in d.nets}
        node_net, rs = (lambda n: n), []
    else:
        ext = pex.read(src)
        nets, devmap = pairs.match(ext, sch_ports, sch_devs)
        node_net, rs = (lambda n: ext.net.get(n, n)), ext.rs
    names = {}
    for i in range(*span):
        tok = lines[i].split()
        if tok and tok[0][0] in "xX":
            names[tok[0]] = i
    ports = set(lines[span[0] - 1].split()[2:])
    edits, add, info = {}, [], {}
    for tag, insts, k in probes:
        missing = [x for x in insts if x[1:] not in sdev]
        if missing:
            raise ProbeError(f"{schematic}: no instance {missing[0]} to probe (PROBES names "
                             "schematic instances)")
        snets = {sdev[x[1:]].nets[k - 1] for x in insts}
        if len(snets) != 1:
            raise ProbeError(f"{schematic}: {insts} do not share terminal {k}")
        net = nets[snets.pop()]
        if ext is None:
            fingers = [names[x] for x in insts]
        else:
            fingers = [names[n] for x in insts
                       for n in sorted(_fingers(ext, sdev[x[1:]], nets, devmap, src))]

        def on_net(n, net=net):
            return node_net(n) == net
        tset = {(i, k) for i in fingers}
        adj, ends, terms = _net_graph(lines, span, on_net)
        tnodes = {n for i, j, n in terms if (i, j) in tset}
        onodes = {n for i, j, n in terms if (i, j) not in tset} | {n for n in ports if on_net(n)}
        cut = _wire_break(adj, tnodes, onodes) if mode == "wire" else None
        if cut is not None:
            v, side = cut
            moved = [(i, j) for i, j, n in terms if (i, j) in tset and n == v]
            moved += [(i, j) for i, j, n, o in ends if n == v and o in side]
        else:
            v = _nearest(rs, on_net, tnodes)
            moved = sorted(tset)
        p = f"{v}_pr{tag}"
        for i, j in moved:
            if (i, j) in edits:
                raise ProbeError(f"{src}: probes {edits[(i, j)]} and {tag} break the same terminal")
            edits[(i, j)] = tag
            tok = lines[i].split()
            tok[j] = p
            lines[i] = " ".join(tok)
        add += [f"Vpr{tag} {p} {v} dc 0 ac 0", f"Ipr{tag} 0 {v} dc 0 ac 0"]
        info[tag] = {"net": net, "v": v, "p": p, "mode": "wire" if cut else "fingers",
                     "fingers": len(fingers), "moved": len(moved)}
    lines[span[1]:span[1]] = add
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("\n".join(lines) + "\n")
    return Path(dst), info
