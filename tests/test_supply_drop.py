"""The supply drop of the extracted integrator (blocks/gmc_int/bench.py ``supply_drops``:
``vdd_drop_mv``, ``vss_drop_mv`` of measure/extracted/<corner>.json) against an independent
estimate: the rails' resistor network read from the reduced netlist, each extracted
transistor's channel current (``@m...[id]``, from the same operating point) and each
res_high_po's current (its head resistor's, ``@r...x0.rhead[i]``: the source resistors of the
bias sources end on the rails) drawn from the higher of its two terminals and returned at
the lower, solved for the rail node
voltages by a sparse nodal solve in numpy/scipy (kiln.pex.dc_solve, the pin at 0 V). Gate and
body currents (pA) are left out.

Tolerance 2 % (relative) between the two drops: ngspice's node voltages and the solve see
the same network and currents, so they differ only by the pA left out and the digits
``wrnodev`` prints (10 uV); a factor of 2, a sign slip, a missed rail node or a wrong pin
falls far outside (seen at tt, row layout: vdd 20.700 mV against 20.696, vss 8.836 against
8.836).

The same currents on the full (unreduced) rail network give the drop the reduction's shorts
(kiln.pexreduce, under 0.5 ohm) leave out: the reduced figure must be no higher and at most
15 % lower (seen: vdd 20.70 against 21.91 mV, 5.5 % lower; vss 8.84 against 9.16, 3.6 %).

Needs the kit and the extracted netlist (made when build/ lacks it, ~2 min); one ngspice
operating point at tt (~30 s). The JSON figure, when make wrote it, must be this run's to
1e-6 mV (the same deck)."""
import json
import re

import pytest

from blocks.gmc_int import bench
from kiln import BUILD, corners, flow, ngspice, pex

BLOCK = "gmc_int"


MAIN = """.subckt t vdd vss a
X0 a.t0 g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 as=1 w=2 l=1
X1 a.t1 g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 w=1 l=1
R0 a.t0 a.t1 5
C0 a vdd 1f
.ends
"""
RAILS = """.subckt t__kiln_flat vdd vss a
X0 a# g vdd.t3 vdd sky130_fd_pr__pfet_01v8 ad=2 as=0.5 w=2 l=1
X1 a# g vss.t1 vss sky130_fd_pr__nfet_01v8 ad=1 as=1 w=1 l=1
R0 vdd vdd.t3 2.5
R1 vss.t1 vss 0.5
C0 vdd.t3 a 1f
.ends
"""


def test_merge_rails_by_hand():
    """The rail pass's sub-nodes and resistors go into the main pass (diffusion areas may
    differ, the body follows the source onto the rail); a device that differs is refused."""
    text, n = pex._merge_rails(MAIN, RAILS, ("vdd", "vss"))
    assert n == 2
    assert "X0 a.t0 g vdd.t3 vdd.t3 sky130_fd_pr__pfet_01v8 ad=1 as=1 w=2 l=1" in text
    assert "X1 a.t1 g vss.t1 vss.t1 sky130_fd_pr__nfet_01v8 ad=1 as=1 w=1 l=1" in text
    assert "Rrail0 vdd vdd.t3 2.5" in text and "Rrail1 vss.t1 vss 0.5" in text
    assert "C0 a vdd 1f" in text and "vdd.t3 a 1f" not in text
    with pytest.raises(pex.PexError, match="disagrees on device X1"):
        pex._merge_rails(MAIN, RAILS.replace("w=1 l=1", "w=3 l=1"), ("vdd", "vss"))


def test_dc_solve_by_hand():
    """A 1 mA load at the far end of 2 + 3 ohm, a 0-ohm link and a shorted pair: node voltages worked out from Ohm's law."""
    rs = [("p", "a", 2.0), ("a", "b", 3.0), ("b", "c", 0.0), ("a", "d", 7.0), ("d", "e", 1.0)]
    v = pex.dc_solve(rs, {"p"}, {"c": -1e-3})
    assert v["a"] == pytest.approx(-2e-3) and v["c"] == pytest.approx(-5e-3)
    assert v["e"] == pytest.approx(-2e-3)          # no current: at a's voltage
    assert pex.resistance(rs, {"d", "b"}, {"p"}) == pytest.approx(2 + 1 / (1 / 3 + 1 / 7))


@pytest.fixture(scope="module")
def op_tt(pdk, tmp_path_factory):
    """(run folder, reduced netlist read back): the tt operating point of the extracted view
    with every rail transistor's drain current echoed to id.txt."""
    dut = flow.extracted(BLOCK)
    if not dut.is_file():
        flow.step_layout(BLOCK)
        flow.step_lvs(BLOCK)
        flow.step_pex(BLOCK)
    ext = pex.read(dut)
    c = corners.pick("tt")[0]
    cond = bench.conditions()
    rails = ext.nodes("vdd") | ext.nodes("vss")
    echo = [f'echo "{name} $&@m.xs.{name.lower()}.m{model}[id]" >> id.txt'
            for name, model, nodes, _ in ext.devices
            if "fet" in model and {nodes[0], nodes[2]} & rails]
    # the source resistors end on the rails too: each res_high_po's current is its head's
    # (the kit's subcircuit: x0 = the generic res_high_po, rhead in series with rbody)
    echo += [f'echo "{name} $&@r.xs.{name.lower()}.x0.rhead[i]" >> id.txt'
             for name, model, nodes, _ in ext.devices
             if "res_high_po" in model and {nodes[0], nodes[1]} & rails]
    deck = bench.op_deck(c, dut.resolve(), cond, extra=echo)
    folder = ngspice.run_one(tmp_path_factory.mktemp("drop") / "op_tt", deck, ["op.ic", "id.txt"])
    return folder, ext


def _estimate(ext, ids, volt, net, rs=None):
    """Largest drop (mV, pin side positive) of ``net`` by the nodal solve. ngspice's [id] is
    the channel current's size in either orientation: it flows from the higher of the two
    channel terminals (``volt``: their operating-point voltages) to the lower."""
    inject = {}
    for name, model, nodes, _ in ext.devices:
        if name in ids:
            ends = (nodes[0], nodes[1]) if "res_high_po" in model else (nodes[0], nodes[2])
            hi, lo = sorted(ends, key=volt, reverse=True)
            inject[hi] = inject.get(hi, 0.0) - abs(ids[name])     # into the channel
            inject[lo] = inject.get(lo, 0.0) + abs(ids[name])     # out of it
    nodes = ext.nodes(net)
    v = pex.dc_solve(rs if rs is not None else [r for r in ext.rs if r[0] in nodes], {net},
                     {n: i for n, i in inject.items() if n in nodes})
    sign = -1 if net == "vdd" else 1     # vdd sags below its pin, vss rises above its pin
    return 1e3 * max(sign * v[n] for n in ext.terminals(net) if n in v)


def test_drop_matches_nodal_estimate(op_tt):
    folder, ext = op_tt
    got = bench.supply_drops(folder / "op.ic", flow.extracted(BLOCK))
    ids = {}
    for line in (folder / "id.txt").read_text().splitlines():
        name, val = line.split()
        ids[name] = float(val)
    v = dict(re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)", (folder / "op.ic").read_text()))
    pins = dict(zip(ext.ports, bench.PINS.split()))

    def volt(n):
        return 0.0 if pins.get(n) == "0" else float(v[pins[n]] if n in pins else v[f"xs.{n.lower()}"])
    full = pex.read(BUILD / BLOCK / "pex" / f"{BLOCK}_pex.spice")
    for net in ("vdd", "vss"):
        est = _estimate(ext, ids, volt, net)
        nodes = full.nodes(net)
        unreduced = _estimate(ext, ids, volt, net, [r for r in full.rs if r[0] in nodes])
        print(f"{net}: drop {got[net + '_drop_mv']:.3f} mV (ngspice, reduced netlist), nodal "
              f"estimate {est:.3f} mV; on the full rail network {unreduced:.3f} mV")
        assert got[f"{net}_drop_mv"] == pytest.approx(est, rel=0.02)
        assert 0.85 * unreduced <= est <= unreduced * (1 + 1e-6)
    js = BUILD / BLOCK / "measure" / "extracted" / "tt.json"
    if js.is_file() and "vdd_drop_mv" in json.loads(js.read_text()):
        made = json.loads(js.read_text())
        for k in ("vdd_drop_mv", "vss_drop_mv"):
            assert made[k] == pytest.approx(got[k], abs=1e-6)
