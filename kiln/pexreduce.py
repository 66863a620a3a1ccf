"""Conservative RC reduction of a Magic parasitic netlist (``kiln.pex`` output).

``reduce(in_path, out_path, r_short=R_SHORT, c_min=C_MIN, keep=())`` reads a flat
``.subckt <top> <ports>`` holding device lines (``X...``), parasitic ``R<n> a b ohm`` and
``C<n> a b farad`` elements, and writes the same subcircuit (same header and ports, device lines
copied verbatim, any other line kept) with a smaller RC network. It returns a ``Stats``.

Protected nodes are never eliminated or renamed: the subcircuit ports, every node on a device
line (any element other than R/C; for ``X`` lines all node arguments before the subcircuit
name), the names in ``keep``, ground ``0``, and the two ends of ``Rkiln_float`` ties (which
are passed through). Every other node is internal.

Steps, repeated until nothing changes:

1. parse (``+`` continuations, ``$``/``;`` inline comments, ``*`` comment lines, SPICE scale
   suffixes f p n u m k meg g t);
2. series / dangling: an internal node with one or two resistor neighbours is eliminated;
   two resistors merge in series; its capacitances go to the neighbours in proportion to the
   neighbour's conductance, i.e. to ``a`` the share ``Rb/(Ra+Rb)`` (the Elmore-preserving
   split); a dangling node (one resistor) gives all its capacitance to its neighbour;
3. parallel resistors between the same two nodes are merged (conductances add) and coupling
   capacitors between the same pair are summed (done on every insertion);
4. a resistor below ``r_short`` is shorted (its two nodes merged; a protected name survives).
   Two protected nodes are never merged (that would rename a device terminal or join two
   ports): such a resistor is kept and counted in ``kept_small_r``;
5. star-mesh (Gaussian) elimination of an internal node with 3 resistor neighbours
   (``max_degree``): conductances ``g_i g_j / G`` between each neighbour pair, capacitance
   split as in 2 (share ``g_k / G``). Done only when the R+C element count drops;
6. capacitors below ``c_min`` are dropped (the total per net is reported in
   ``Stats.c_dropped_per_net``); a capacitor whose two ends became one node is dropped
   (intra-net, ``Stats.c_self_dropped``). The ``c_min`` drop is done once, after the R network
   has converged (dropping earlier would lose small capacitors that later merge into larger
   ones; capacitors never change the R topology, so the result is the fixed point of 2-6).

Exactness: steps 2, 3 and 5 keep the DC resistance between all protected nodes exact (they
are exact Schur complements of the conductance matrix); only step 4 changes it, by at most the
shorted resistance per path segment. Capacitance between different nets is conserved exactly
by 2-5 (a net is a set of nodes joined by resistors); only ``c_min`` (6) removes any. Caps
between two sub-nodes of one net that merge are intra-net and are dropped.

Defaults, chosen by measurement on the integrator gmc_int (331 devices). Its full extraction
(63k R / 31k C) reduces to 37k R / 13k C; the flow's (supplies C only, 15.7k R / 10.3k C) to
2.9k R / 1.6k C, and the gm tune sweep on it moved by under 1e-4 relative.
The row layout's flow extraction (rails from kiln.pex's rail pass, 79k R / 48.6k C) reduces
to 9.0k R / 3.8k C; there the shorts lower the resistance between two multi-finger terminal
groups of one net by up to 2.4 ohm (9 %; tests/test_pairs.py) and the largest vdd drop by
5.5 % (tests/test_supply_drop.py);
tests/test_pexreduce.py holds the exactness on a small network:

* ``R_SHORT = 0.5`` ohm: about 15 % of the extracted resistors are contact/via resistors of
  0.17 ohm; the exact steps 2/3/5 absorb most of them, the rest (between a device terminal and
  a tap of its own net) is shorted. The largest DC change seen between any two device
  terminals of one net was well under 0.5 ohm, i.e. below the resistance of one contact, and
  the ngspice op/ac results moved by less than 1e-4 relative. ``r_short=0`` keeps DC exact.
* ``C_MIN = 1e-18`` F (0.001 fF): after the exact steps the capacitors have merged into
  larger ones; those below 1 aF are numerical dust (the extraction prints 5 digits of fF),
  together far below 0.1 % of any net's total capacitance.
"""
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .lvs import TIE_PREFIX, device_nodes

R_SHORT = 0.5
C_MIN = 1e-18

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12, "mil": 25.4e-6}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[fpnumkgt])?",
                  re.IGNORECASE)


def parse_value(tok):
    """SPICE number with an optional scale suffix (``0.0142f``, ``1.5k``, ``2meg``, ``3e-15``)."""
    t = tok.strip()
    if t.lower().startswith(("r=", "c=", "value=")):
        t = t.split("=", 1)[1]
    m = _NUM.match(t)
    if not m:
        raise ValueError(f"not a SPICE value: {tok!r}")
    v = float(m.group(1))
    s = m.group(2)
    return v * _SCALE[s.lower()] if s else v


def _strip_comment(s):
    for mark in ("$", ";"):
        i = s.find(mark)
        if i >= 0:
            s = s[:i]
    return s


def _logical(text):
    """[(logical line, [raw physical lines])]: ``+`` continuations joined."""
    out = []
    for raw in text.splitlines():
        st = raw.lstrip()
        if st.startswith("+") and out:
            out[-1][0] += " " + st[1:].strip()
            out[-1][1].append(raw)
        else:
            out.append([raw.strip(), [raw]])
    return out


@dataclass
class Stats:
    r_in: int = 0
    c_in: int = 0
    nodes_in: int = 0
    r_out: int = 0
    c_out: int = 0
    nodes_out: int = 0
    devices: int = 0
    protected: int = 0
    parallel: int = 0          # R merged into an existing R between the same pair
    series: int = 0            # internal nodes with 2 R neighbours eliminated
    dangling: int = 0          # internal nodes with 1 R neighbour eliminated
    star: int = 0              # internal nodes with 3.. R neighbours eliminated (star-mesh)
    shorted: int = 0           # R < r_short shorted (nodes merged)
    kept_small_r: int = 0      # R < r_short kept: both ends protected
    passes: int = 0
    c_dropped: int = 0         # capacitors < c_min dropped
    c_dropped_f: float = 0.0
    c_dropped_per_net: dict = field(default_factory=dict)   # net -> farad dropped touching it
    c_self_dropped: float = 0.0   # farad of intra-net caps whose ends merged
    r_short: float = R_SHORT
    c_min: float = C_MIN
    seconds: float = 0.0

    def as_dict(self):
        return dict(self.__dict__)


class _Block:
    """The RC network of one subcircuit."""

    def __init__(self, protected, stats):
        self.g = {}       # node -> {node: conductance}
        self.c = {}       # node -> {node: farad}
        self.prot = protected
        self.st = stats
        self.slack = 0
        self.r_zero = []  # resistors of 0 ohm between protected nodes (kept as written)

    def add_g(self, a, b, g, count=False):
        if a == b:
            return
        ga = self.g.setdefault(a, {})
        if b in ga:
            if count:
                self.st.parallel += 1
            ga[b] += g
            self.g[b][a] += g
        else:
            ga[b] = g
            self.g.setdefault(b, {})[a] = g

    def add_c(self, a, b, c):
        if a == b:
            self.st.c_self_dropped += c
            return
        ca = self.c.setdefault(a, {})
        ca[b] = ca.get(b, 0.0) + c
        cb = self.c.setdefault(b, {})
        cb[a] = cb.get(a, 0.0) + c

    def _drop_node(self, n):
        for m in self.g.pop(n, {}):
            del self.g[m][n]
        caps = self.c.pop(n, {})
        for x in caps:
            del self.c[x][n]
        return caps

    def eliminate(self, n, max_degree):
        """Eliminate internal node n if allowed and worth it; return its neighbours or None."""
        nb = self.g.get(n)
        if not nb:
            return None
        d = len(nb)
        if d > max_degree:
            return None
        caps = self.c.get(n, {})
        items = list(nb.items())
        G = sum(g for _, g in items)
        if d >= 3:  # only when the element count drops
            new_r = sum(1 for i in range(d) for j in range(i + 1, d)
                        if items[j][0] not in self.g[items[i][0]])
            new_c = 0
            for x in caps:
                for k, _ in items:
                    if k != x and x not in self.c.get(k, ()):
                        new_c += 1
            if new_r - d + new_c - len(caps) > self.slack:
                return None
        self._drop_node(n)
        for i in range(d):
            for j in range(i + 1, d):
                self.add_g(items[i][0], items[j][0], items[i][1] * items[j][1] / G)
        for x, cv in caps.items():
            for k, gk in items:
                self.add_c(k, x, cv * gk / G)
        if d == 1:
            self.st.dangling += 1
        elif d == 2:
            self.st.series += 1
        else:
            self.st.star += 1
        return [k for k, _ in items]

    def merge(self, a, b):
        """Short a into b (a disappears)."""
        nb = self.g.pop(a)
        for m, g in nb.items():
            del self.g[m][a]
        for m, g in nb.items():
            if m != b:
                self.add_g(b, m, g)
        caps = self.c.pop(a, {})
        for x in caps:
            del self.c[x][a]
        for x, cv in caps.items():
            self.add_c(b, x, cv)

    def reduce(self, r_short, max_degree):
        changed_any = True
        while changed_any:
            changed_any = False
            self.st.passes += 1
            # 2 + 5: elimination worklist (series and dangling always, star-mesh when it pays)
            work = [n for n in self.g if n not in self.prot]
            queued = set(work)
            while work:
                n = work.pop()
                queued.discard(n)
                if n not in self.g or n in self.prot:
                    continue
                nbrs = self.eliminate(n, max_degree)
                if nbrs is not None:
                    changed_any = True
                    for k in nbrs:
                        if k not in self.prot and k not in queued:
                            queued.add(k)
                            work.append(k)
            # 4: shorts
            if r_short > 0:
                g_min = 1.0 / r_short
                small = sorted((g, a, b) for a, nb in self.g.items() for b, g in nb.items()
                               if a < b and g > g_min)
                for _, a, b in reversed(small):   # smallest resistance first
                    if a not in self.g or b not in self.g.get(a, {}):
                        continue
                    if self.g[a][b] <= g_min:
                        continue
                    pa, pb = a in self.prot, b in self.prot
                    if pa and pb:
                        continue
                    if pa or (not pb and (len(b), b) < (len(a), a)):
                        a, b = b, a          # keep b: the protected (or shorter) name
                    self.merge(a, b)
                    self.st.shorted += 1
                    changed_any = True
        if r_short > 0:
            g_min = 1.0 / r_short
            self.st.kept_small_r += sum(1 for a, nb in self.g.items() for b, g in nb.items()
                                        if a < b and g > g_min)


def _nets(g_edges, nodes, ports):
    """Map node -> net name: the R-connected component, named by a port or its shortest base."""
    parent = {n: n for n in nodes}

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for a, b in g_edges:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    groups = {}
    for n in nodes:
        groups.setdefault(find(n), []).append(n)
    name = {}
    for members in groups.values():
        pn = sorted(m for m in members if m in ports)
        base = pn[0] if pn else min((m.split(".")[0] for m in members), key=lambda s: (len(s), s))
        for m in members:
            name[m] = base
    return name


def _fmt_r(v):
    return f"{v:.7g}"


def _fmt_c(v):
    return f"{v * 1e15:.7g}f"


def reduce(in_path, out_path, r_short=R_SHORT, c_min=C_MIN, keep=(), max_degree=3):
    """Reduce the RC parasitics of ``in_path`` into ``out_path``; return ``Stats``.

    ``r_short`` (ohm): resistors below it are shorted (0 disables); ``c_min`` (farad):
    capacitors below it are dropped after reduction (0 keeps every nonzero one); ``keep``: node
    names never eliminated; ``max_degree``: star-mesh limit (2 = series/dangling only).
    """
    t0 = time.time()
    st = Stats(r_short=r_short, c_min=c_min)
    text = Path(in_path).read_text(errors="replace")
    lines = _logical(text)
    keep = set(keep)
    out = []
    i = 0
    n_lines = len(lines)
    while i < n_lines:
        ln, raws = lines[i]
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            j = i + 1
            while j < n_lines and not lines[j][0].lower().startswith(".ends"):
                j += 1
            out.extend(raws)
            out.extend(_reduce_block(tok[2:], lines[i + 1:j], st, r_short, c_min, keep,
                                     max_degree))
            if j < n_lines:
                out.extend(lines[j][1])
            i = j + 1
        else:
            out.extend(raws)
            i += 1
    Path(out_path).write_text("\n".join(out) + "\n")
    st.seconds = round(time.time() - t0, 3)
    return st


def _reduce_block(ports, body, st, r_short, c_min, keep, max_degree):
    ports = set(p for p in ports if "=" not in p)
    prot = set(ports) | set(keep) | {"0"}
    kept_lines, rs, cs = [], [], []
    for ln, raws in body:
        s = _strip_comment(ln).split()
        if not s or ln.startswith("*") or s[0].startswith("."):
            kept_lines.extend(raws)
            continue
        k = s[0][0].lower()
        if s[0].lower().startswith(TIE_PREFIX.lower()):
            prot.update(s[1:3])
            kept_lines.extend(raws)
        elif k == "r" and len(s) >= 4:
            rs.append((s[1], s[2], parse_value(s[3])))
        elif k == "c" and len(s) >= 4:
            cs.append((s[1], s[2], parse_value(s[3])))
        else:
            if k not in "rc":
                st.devices += 1
            prot.update(device_nodes(s))
            kept_lines.extend(raws)
    st.r_in += len(rs)
    st.c_in += len(cs)
    nodes = {n for a, b, _ in rs for n in (a, b)} | {n for a, b, _ in cs for n in (a, b)}
    st.nodes_in += len(nodes - prot)
    net = _nets([(a, b) for a, b, _ in rs], nodes | (prot & nodes), ports)

    blk = _Block(prot, st)
    for a, b, r in rs:
        if r <= 0:
            if a == b:
                continue
            if a in prot and b in prot:
                blk.r_zero.append((a, b))
                continue
            r = 1e-12   # shorted below (a 0-ohm resistor always is, r_short or not)
        blk.add_g(a, b, 1.0 / r, count=True)
    for a, b, c in cs:
        if c != 0:
            blk.add_c(a, b, c)
    blk.reduce(max(r_short, 1e-9), max_degree)

    out_r = [(a, b, 1.0 / g) for a, nb in blk.g.items() for b, g in nb.items() if a < b]
    out_r += [(a, b, 0.0) for a, b in blk.r_zero]
    out_c = []
    for a, nb in blk.c.items():
        for b, c in nb.items():
            if a < b:
                if abs(c) < c_min:
                    st.c_dropped += 1
                    st.c_dropped_f += c
                    for n in (a, b):
                        nn = net.get(n, n)
                        st.c_dropped_per_net[nn] = st.c_dropped_per_net.get(nn, 0.0) + c
                else:
                    out_c.append((a, b, c))
    out_r.sort()
    out_c.sort()
    st.r_out += len(out_r)
    st.c_out += len(out_c)
    st.nodes_out += len(({n for a, b, _ in out_r for n in (a, b)}
                         | {n for a, b, _ in out_c for n in (a, b)}) - prot)
    st.protected += len(prot & nodes)
    res = kept_lines
    res += [f"R{i} {a} {b} {_fmt_r(r)}" for i, (a, b, r) in enumerate(out_r)]
    res += [f"C{i} {a} {b} {_fmt_c(c)}" for i, (a, b, c) in enumerate(out_c)]
    return res
