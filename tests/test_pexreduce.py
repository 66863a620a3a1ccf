"""RC reduction of parasitic netlists (kiln.pexreduce): exact on DC resistance between kept
nodes and on capacitance between nets (rtol 1e-9, r_short=0), device lines untouched."""
import numpy as np
import pytest

from kiln import pexreduce

NET = """* ladder: two device nodes on net a (a.t0, a.t1) and the port a, a mesh between them
.subckt t a b
X0 a.t0 b.t0 b sky130_fd_pr__res_high_po_0p35 l=1
X1 a.t1 b.t1 b sky130_fd_pr__res_high_po_0p35 l=1
R0 a a.n1 2.0
R1 a.n1 a.n2 3.0
R2 a.n2 a.t0 5.0
R3 a.n1 a.n3 7.0
R4 a.n3 a.t1 11.0
R5 a.n2 a.n3 13.0
R6 a.n3 a.n4 17.0
R7 b b.t0 0.3
R8 b b.t1 0.2
C0 a.n1 b 1f
C1 a.n2 b 2f
C2 a.n3 b.t0 3f
C3 a.n4 0 4f
C4 a.n1 a.n2 5f
.ends
"""


def _network(text):
    rs, cs = [], []
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] == "R":
            rs.append((t[1], t[2], pexreduce.parse_value(t[3])))
        elif t and t[0][0] == "C":
            cs.append((t[1], t[2], pexreduce.parse_value(t[3])))
    return rs, cs


def _r_between(rs, a, b):
    net = a.split(".")[0]
    rs = [r for r in rs if r[0].split(".")[0] == net]      # one net: one connected network
    nodes = sorted({n for x, y, _ in rs for n in (x, y)})
    i = {n: k for k, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for x, y, r in rs:
        g = 1 / r
        G[i[x], i[x]] += g; G[i[y], i[y]] += g; G[i[x], i[y]] -= g; G[i[y], i[x]] -= g
    keep = [k for k in range(len(nodes)) if k != i[b]]
    Z = np.linalg.inv(G[np.ix_(keep, keep)])
    k = keep.index(i[a])
    return Z[k, k]


def _c_between_nets(cs):
    out = {}
    for x, y, c in cs:
        key = tuple(sorted((x.split(".")[0], y.split(".")[0])))
        if key[0] != key[1]:
            out[key] = out.get(key, 0.0) + c
    return out


def test_exact_without_shorts(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NET)
    st = pexreduce.reduce(src, dst, r_short=0, c_min=0)
    out = dst.read_text()
    assert "X0 a.t0 b.t0 b sky130_fd_pr__res_high_po_0p35 l=1" in out
    assert "X1 a.t1 b.t1 b sky130_fd_pr__res_high_po_0p35 l=1" in out
    r0, c0 = _network(NET)
    r1, c1 = _network(out)
    assert st.r_out < st.r_in and "a.n4" not in out    # the dangling node is gone
    for a, b in (("a.t0", "a"), ("a.t1", "a"), ("a.t0", "a.t1"), ("b.t0", "b")):
        assert _r_between(r1, a, b) == pytest.approx(_r_between(r0, a, b), rel=1e-9)
    want, got = _c_between_nets(c0), _c_between_nets(c1)
    assert set(got) == set(want)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-9)


def test_small_resistors_shorted(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NET)
    st = pexreduce.reduce(src, dst, r_short=0.5, c_min=0)
    # b.t0 and b.t1 are device nodes and b a port (kept apart): their 0.3/0.2 ohm ties stay
    assert st.kept_small_r == 2
    r1, _ = _network(dst.read_text())
    assert _r_between(r1, "a.t0", "a") == pytest.approx(_r_between(_network(NET)[0], "a.t0", "a"), rel=1e-9)


def test_bad_value_named():
    with pytest.raises(ValueError, match="not a SPICE value"):
        pexreduce.parse_value("ohms")
