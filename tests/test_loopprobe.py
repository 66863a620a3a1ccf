"""Loop probes on both views (kiln.loopprobe, kiln.pairs.match, bench.probed). No simulator.

On the schematic the probed copy is the one the bench always made: the probed gates moved to
``<net>_pr<tag>``, six probe lines, nothing else changed (exact text). On the extraction
(build/gmc_int/pex/gmc_int_pex_red.spice; `make` or flow.step_pex writes it):
  * every schematic net has one extracted net (kiln.pairs.match), and the nets of M2A/M2B are
    the ones the devices connect: the probe finds each instance's fingers by model, L and nets
    and their widths add up to the schematic's W exactly (20 fingers of 10 um, 12 of 5 um);
  * the probe is a pure break: merging the new node p back into v gives the original netlist
    line for line; with the 0 V source open, the fingers' gates (with the wire, poly and strap
    on their side) reach p and no other device terminal, and v's side holds the drivers;
  * the break is the single wire feeding the gates (mode "wire"), for all three probes.
On small hand-written extractions: the wire is found where the designer would put it; a
driver tapping the gate strap on the fingers' side leaves no such wire and the probe falls back
to the fingers' gates on one node (mode "fingers") at the sub-node of least effective
resistance; a missing finger (W short by one finger) and a missing subcircuit are refused
with the file named.
"""
import re
from collections import defaultdict
from pathlib import Path

import pytest

from blocks.gmc_int import bench
from kiln import flow, loopprobe, pairs, pex
from kiln.netlist import subckt

BLOCK = "gmc_int"

SCHEM = """* a gate driven through a wire
.subckt lp vdd vss in out
XMD g in vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1
XMS g vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XM2 out g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2
XMO out out vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
.ends
"""
# Magic-style: anonymous net a_1_2 (= g), one line per finger, sub-nodes joined by R and C
EXT = """* extracted
.subckt lp vdd vss in out
X0 a_1_2.t0 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X1 a_1_2.t3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 out a_1_2.t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X3 vss a_1_2.t2 out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X4 out out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
R0 a_1_2.t0 a_1_2.n5 20
R1 a_1_2.t3 a_1_2.n5 30
R2 a_1_2.n5 a_1_2.n1 15
R3 a_1_2.n1 a_1_2.t1 300
R4 a_1_2.n1 a_1_2.t2 300
R5 a_1_2.t1 a_1_2.t2 600
C0 a_1_2.n1 vss 5f
C1 a_1_2.t1 out 1f
C2 a_1_2.n1 a_1_2.t2 0.1f
.ends
"""
PROBE = (("x", ("XM2",), 2),)


def base(node):
    """A sub-node's net: its name before the first '.'."""
    return node.split(".")[0]


def match_nets(schematic, extracted, top):
    return pairs.match(pex.read(extracted), *subckt(schematic, top))[0]


def _write(tmp_path, ext=EXT):
    s, e = tmp_path / "lp.spice", tmp_path / "lp_ext.spice"
    s.write_text(SCHEM)
    e.write_text(ext)
    return s, e


def _lines(path):
    return [ln for ln in Path(path).read_text().splitlines()]


def test_small_extraction_probe_in_the_feeding_wire(tmp_path):
    s, e = _write(tmp_path)
    assert match_nets(s, e, "lp") == {"vdd": "vdd", "vss": "vss", "in": "in", "out": "out",
                                     "g": "a_1_2"}
    out, info = loopprobe.probed(e, tmp_path / "p.spice", PROBE, s, "lp")
    # the node nearest the gates that cuts them from both drivers: n1 (not n5, farther)
    assert info["x"] == {"net": "a_1_2", "v": "a_1_2.n1", "p": "a_1_2.n1_prx", "mode": "wire",
                         "fingers": 2, "moved": 3}
    text = out.read_text()
    for moved in ("R3 a_1_2.n1_prx a_1_2.t1 300", "R4 a_1_2.n1_prx a_1_2.t2 300",
                  "C2 a_1_2.n1_prx a_1_2.t2 0.1f"):
        assert moved in text
    assert "C0 a_1_2.n1 vss 5f" in text                   # v's own C: driver side
    assert "Vprx a_1_2.n1_prx a_1_2.n1 dc 0 ac 0" in text
    assert "Iprx 0 a_1_2.n1 dc 0 ac 0" in text


def test_small_extraction_mesh_falls_back_to_the_fingers(tmp_path):
    # the second driver taps the strap on the fingers' side: no single wire feeds them
    s, e = _write(tmp_path, EXT.replace("R1 a_1_2.t3 a_1_2.n5 30", "R1 a_1_2.t3 a_1_2.t2 30"))
    out, info = loopprobe.probed(e, tmp_path / "p.spice", PROBE, s, "lp")
    assert info["x"]["mode"] == "fingers" and info["x"]["moved"] == 2
    # the centre of the gates: n1 is 225 ohm from each (300 || 900), t1 and t2 are 300 apart
    assert info["x"]["v"] == "a_1_2.n1"
    text = out.read_text()
    assert "X2 out a_1_2.n1_prx vss vss" in text and "X3 vss a_1_2.n1_prx out vss" in text
    assert "R3 a_1_2.n1 a_1_2.t1 300" in text             # the gates' R: left out of the loop
    # forced on the wire netlist, the fallback picks the same centre
    _, info = loopprobe.probed(_write(tmp_path)[1], tmp_path / "q.spice", PROBE, s, "lp",
                               mode="fingers")
    assert info["x"]["v"] == "a_1_2.n1" and info["x"]["mode"] == "fingers"


def test_missing_finger_and_missing_subckt_are_refused(tmp_path):
    s, e = _write(tmp_path, EXT.replace("X3 vss a_1_2.t2 out vss sky130_fd_pr__nfet_01v8_lvt "
                                        "w=10 l=0.5\n", "X3 vss a_1_2.t2 out vss "
                                        "sky130_fd_pr__nfet_01v8_lvt w=9.9 l=0.5\n"))
    with pytest.raises(loopprobe.ProbeError, match=r"lp_ext.spice: XM2 .* total W=19.9"):
        loopprobe.probed(e, tmp_path / "p.spice", PROBE, s, "lp")
    e.write_text(EXT.replace(".subckt lp", ".subckt other"))
    with pytest.raises(ValueError, match=r"lp_ext.spice: no .subckt lp"):
        loopprobe.probed(e, tmp_path / "p.spice", PROBE, s, "lp")
    with pytest.raises(loopprobe.ProbeError, match="no instance XM9"):
        loopprobe.probed(s, tmp_path / "p.spice", (("x", ("XM9",), 2),), s, "lp")


def test_schematic_probe_is_the_one_the_bench_always_made(tmp_path):
    out = bench.probed(bench.SCHEMATIC, tmp_path / "s.spice")
    old, new = _lines(bench.SCHEMATIC), _lines(out)
    ends = max(i for i, ln in enumerate(old) if ln.startswith(".ends"))
    assert new[ends:ends + 6] == ["Vpra ya_pra ya dc 0 ac 0", "Ipra 0 ya dc 0 ac 0",
                                  "Vprb yb_prb yb dc 0 ac 0", "Iprb 0 yb dc 0 ac 0",
                                  "Vprcm cmn_prcm cmn dc 0 ac 0", "Iprcm 0 cmn dc 0 ac 0"]
    del new[ends:ends + 6]
    changed = {o.split()[0]: n for o, n in zip(old, new) if o != n}
    assert set(changed) == {"XM2A", "XM2B", "XMNVA", "XMNVB"}
    assert changed["XM2A"].split()[1:5] == ["fa", "ya_pra", "sa", "vss"]
    assert changed["XMNVB"].split()[1:5] == ["kb", "cmn_prcm", "evb", "vss"]


# ------------------------------------------------------------------ the real extraction
@pytest.fixture(scope="module")
def ext(pdk):
    if not flow.extracted(BLOCK).is_file():
        flow.step_pex(BLOCK)
    return flow.extracted(BLOCK)


@pytest.fixture(scope="module")
def probed_ext(ext, tmp_path_factory):
    d = tmp_path_factory.mktemp("probe")
    return loopprobe.probed(ext, d / "ext_probed.spice", bench.PROBES, bench.SCHEMATIC, BLOCK)


def _nf(name):
    """Fingers of schematic instance ``name`` (Magic extracts one device line a finger)."""
    return int({d.name: d for d in subckt(bench.SCHEMATIC, BLOCK)[1]}[name].params["NF"])


def test_every_schematic_net_has_its_extracted_net(ext):
    m = match_nets(bench.SCHEMATIC, ext, BLOCK)
    nets = {n for d in subckt(bench.SCHEMATIC, BLOCK)[1] for n in d.nets}
    assert set(m) == nets and len(set(m.values())) == len(m)
    for p in bench.PINS.split():
        assert m.get("vss" if p == "0" else p) == ("vss" if p == "0" else p)
    # M2A's fingers, read straight from the netlist, sit on fa / ya / sa
    lines = [ln.split() for ln in ext.read_text().splitlines()]
    m2a = [t for t in lines if t and t[0][0] == "X" and "sky130_fd_pr__nfet_01v8_lvt" in t
           and base(t[2]) == m["ya"]]
    assert len(m2a) == _nf("M2A")              # one line a finger
    assert all({base(t[1]), base(t[3])} == {m["fa"], m["sa"]} for t in m2a)


def test_extracted_probes_break_the_feeding_wire(ext, probed_ext):
    path, info = probed_ext
    want = {"a": _nf("M2A"), "b": _nf("M2B"), "cm": _nf("MNVA") + _nf("MNVB")}
    for tag, n in want.items():
        assert info[tag]["mode"] == "wire", info[tag]
        assert info[tag]["fingers"] == n, info[tag]
        assert base(info[tag]["v"]) == info[tag]["net"]
    m = match_nets(bench.SCHEMATIC, ext, BLOCK)
    assert [info[t]["net"] for t in ("a", "b", "cm")] == [m["ya"], m["yb"], m["cmn"]]


def test_extracted_probe_is_a_pure_break(ext, probed_ext):
    path, info = probed_ext
    old = [ln for ln in ext.read_text().splitlines()]
    new = path.read_text().splitlines()
    probe = [ln for ln in new if re.match(r"^[VI]pr(a|b|cm) ", ln)]
    assert len(probe) == 6
    back = {info[t]["p"]: info[t]["v"] for t in info}
    rest = [" ".join(back.get(x, x) for x in ln.split()) for ln in new if ln not in probe]
    assert rest == [" ".join(ln.split()) for ln in old]      # p merged into v: the original
    for tag, d in info.items():
        # with Vpr open: the component of p on the gate net holds exactly the probed gates
        adj, terms = defaultdict(set), defaultdict(list)
        for ln in new:
            t = ln.split()
            if not t or ln in probe:
                continue
            if t[0][0] in "RC" and base(t[1]) == base(t[2]) == d["net"]:
                adj[t[1]].add(t[2])
                adj[t[2]].add(t[1])
            elif t[0][0] == "X":
                for j, n in enumerate(t[1:5] if "fet" in ln else t[1:3]):
                    if base(n) == d["net"]:
                        terms[n].append((t[0], j))
        seen, stack = {d["p"]}, [d["p"]]
        while stack:
            for nb in adj[stack.pop()]:
                if nb not in seen:
                    seen.add(nb)
                    stack.append(nb)
        assert d["v"] not in seen
        hung = [x for n in seen for x in terms[n]]
        assert len(hung) == d["fingers"] and all(j == 1 for _, j in hung), (tag, hung)
        drivers = [x for n in adj if n not in seen for x in terms[n]] + terms[d["v"]]
        assert any(j != 1 for _, j in drivers), tag          # the driver's drain: v's side
