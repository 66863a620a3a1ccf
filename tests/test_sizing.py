"""Hand analysis of the integrator (blocks/gmc_int/sizing.py) against the kit and the netlist.

Tolerances and the measured values they rest on (tt, 27 C, one ngspice run):
  * degeneration_ohm against ngspice's value of the same device, 0.5 %, for every resistor
    width of gmc_int.spice at or above 0.69 um (measured: res_high_po_5p73 L=13.1, RA/RB:
    hand 815.79 ohm, ngspice 814.77 ohm, +0.13 %). The 0.35 um trim segment is NOT within it:
    hand 30627 ohm, ngspice 32802 ohm (-6.6 %), because the model narrows weff by
    0.0672 x (0.69 - w) below 0.69 um and degeneration_ohm leaves that out. Its effect on the
    tuned figure is small, and it is held here where it matters: sizing.network's
    conductance, for every code, against the same network built from ngspice's resistor
    values, within 0.5 % (the 0p35 segments are the LSB, 1.5 % of G at the top code).
  * branch currents: exact (1e-12 relative) against the mirror ratios computed here from the
    netlist's W/L, and the design values the netlist's comments state (I1 200 uA, tail
    800 uA, fold 1.1 mA, output sink 500 uA); linear in the reference current.
  * avt(): equal to the kit's sw_mm_vth0_<model> read here from models_global.spice.
  * headroom at the signal peaks (sizing.headroom), ss_hot_low (1.71 V, 85 C, ss): the loop
    amplifier keeps at least LOOP_AMP_MARGIN_V = 0.1 V of Vsd over Vdsat at the positive peak.
    The limit rests on the transient HD3 (modulator condition) of the schematic at
    ss_hot_low against the supply: the old loop (MAA W 120, M2 W 200; hand margin 55 mV,
    transient 32 mV) gave -76.5, -75.4, -72.9, -69.6, -65.4 dBc at 1.80, 1.75, 1.71, 1.68,
    1.65 V; the present one (hand 165 mV at 1.71 V, transient 154 mV) -78.5, -77.9, -77.1,
    -76.1, -74.6 dBc (transient margin at 1.65 V 90 mV). The old sizes are held just
    past the limit: their hand margin must come out below it. The hand's quiescent sa and ya
    are held against the bench's operating point in test_bench.py.
"""
import dataclasses
import re

import pytest

from blocks.gmc_int import bench, sizing
from kiln import kit, ngspice
from kiln.netlist import subckt

LOOP_AMP_MARGIN_V = 0.1


@pytest.fixture(scope="module")
def devices():
    _, devs = subckt(sizing.SCHEMATIC, "gmc_int")
    return {d.name: d for d in devs}


def _width(d):
    return d.model.rsplit("_", 1)[1]


@pytest.fixture(scope="module")
def ngspice_resistors(pdk, devices, tmp_path_factory):
    """ngspice's resistance of each distinct (width, L) resistor of the netlist, tt, 27 C:
    one run, each device alone across its own 1 V source."""
    kinds = sorted({(_width(d), d.params["L"]) for d in devices.values()
                    if d.model.startswith("sky130_fd_pr__res_high_po_")})
    lines = ["* res_high_po values", f'.lib "{kit.spice_lib()}" tt', ".temp 27"]
    for i, (w, length) in enumerate(kinds):
        lines += [f"V{i} a{i} 0 1", f"XR{i} a{i} 0 0 sky130_fd_pr__res_high_po_{w} L={length:g}"]
    lines += [".control", "op", "echo > r.txt"]
    lines += [f'let r{i} = -1 / i(v{i})\necho "{i} $&r{i}" >> r.txt' for i in range(len(kinds))]
    lines += [".endc", ".end"]
    folder = ngspice.run_one(tmp_path_factory.mktemp("res"), "\n".join(lines) + "\n",
                             expect=["r.txt"])
    vals = {int(a): float(b) for a, b in (l.split() for l in (folder / "r.txt").read_text()
                                          .splitlines() if l.strip())}
    return {k: vals[i] for i, k in enumerate(kinds)}


def test_degeneration_resistor_matches_ngspice(ngspice_resistors):
    seen = []
    for (w, length), r_sim in ngspice_resistors.items():
        r_hand = sizing.degeneration_ohm(w, length, "tt")
        print(f"res_high_po_{w} L={length:g}: hand {r_hand:.2f} ohm, ngspice {r_sim:.2f} ohm "
              f"({100 * (r_hand / r_sim - 1):+.2f} %)")
        if float(w.replace("p", ".")) >= 0.69:
            assert r_hand == pytest.approx(r_sim, rel=5e-3), (w, length)
            seen.append(w)
    assert "5p73" in seen            # RA, RB: the degeneration proper
    r = sizing.degeneration_ohm("5p73", 13.1, "tt")
    assert sizing.degeneration_ohm("5p73", 13.1, "hh") > r > sizing.degeneration_ohm("5p73", 13.1, "ll")


def test_network_conductance_matches_ngspice_resistors(devices, ngspice_resistors):
    """sizing.network (switches ideal) against the same sum built from ngspice's values."""
    r = {name: ngspice_resistors[(_width(d), d.params["L"])] for name, d in devices.items()
         if d.model.startswith("sky130_fd_pr__res_high_po_")}
    hand = sizing.network(devices, "tt")
    for code in range(32):
        ra = 1 / (1 / r["RA1"] + 1 / r["RA2"])
        rb = 1 / (1 / r["RB1"] + 1 / r["RB2"])
        g = 1 / (ra + rb) + sum(1 / (r[f"R{k}A"] + r[f"R{k}B"])
                                          for k in range(5) if (code >> k) & 1)
        assert hand[code] == pytest.approx(g, rel=5e-3), code
    assert sizing.network(devices, "tt", code=31) == hand[31]


def _wl(d):
    return d.params["W"] / d.params["L"]


def test_branch_currents_follow_mirror_ratios(devices):
    by = devices
    ib = 25e-6
    c = sizing.branch_currents(by, ib)
    ratio = lambda out, ref: _wl(by[out]) / _wl(by[ref])
    i_pb = ib * ratio("MB1", "MB0")
    want = {"I1": i_pb * ratio("MP1A", "MPB"),
            "tail": i_pb * ratio("MPT", "MPB") * ratio("MTA", "MT0"),
            "fold": ib * ratio("MB5", "MB0") * ratio("MFA", "MPF"),
            "cs": ib * ratio("MSA", "MB0"),
            "cmfb_tail": ib * ratio("MCT1", "MB0")}
    for k, v in want.items():
        assert c[k] == pytest.approx(v, rel=1e-12), k
    assert c["I2"] == pytest.approx(want["tail"] - want["I1"], rel=1e-12)
    assert c["sink"] == pytest.approx(want["fold"] - want["tail"] + want["I1"], rel=1e-12)
    # the design values the netlist's comments state
    assert (c["I1"], c["tail"], c["fold"], c["sink"]) == pytest.approx((200e-6, 800e-6, 1.1e-3, 500e-6))
    # a mirror network is linear in its reference
    c2 = sizing.branch_currents(by, 2 * ib)
    assert all(c2[k] == pytest.approx(2 * c[k], rel=1e-12) for k in c)


def test_avt_reads_the_kits_mismatch_coefficients(pdk):
    text = (pdk / "libs.tech/combined/continuous/models_global.spice").read_text()
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                  "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"):
        m = re.search(rf"^\+\s*sw_mm_vth0_{model}\s*=\s*(\S+)", text, re.M)
        assert m, model
        assert sizing.avt(model) == float(m.group(1))
        assert 1e-3 < sizing.avt(model) < 2e-2          # V um: mV um in the few-to-ten range
    with pytest.raises(ValueError, match="sw_mm_vth0_nofet"):
        sizing.avt("nofet")


def test_loop_amplifier_headroom_at_the_signal_peak(pdk, devices, tmp_path):
    """At the low-supply corner the loop amplifier MAA keeps LOOP_AMP_MARGIN_V at the positive
    signal peak (M2 at I2 + i_pk); the old loop sizes (MAA W 120, M2 W 200) are just past it."""
    h = sizing.analyse("ss_hot_low", folder=tmp_path / "now")
    pk = h["headroom_V"]
    print(f"ss_hot_low: ya {pk['ya0']:.3f} V, at +peak {pk['ya_hi']:.3f} V; loop amplifier margin "
          f"{pk['maa_margin'] * 1e3:.0f} mV, tail margin at -peak {pk['mta_margin'] * 1e3:.0f} mV")
    assert pk["maa_margin"] >= LOOP_AMP_MARGIN_V
    assert pk["mta_margin"] >= LOOP_AMP_MARGIN_V
    old = dict(devices)
    for name, w in (("MAA", 120.0), ("M2A", 200.0)):
        d = devices[name]
        old[name] = dataclasses.replace(d, params={**d.params, "W": w, "NF": w / 10})
    corner = sizing._corners.pick("ss_hot_low")[0]
    cond = bench.conditions()
    cur = sizing.branch_currents(old, cond["ibias_a"])
    was = sizing.headroom(corner, old, cur, h["gm"] * 1e-6, cond["vcm_in_v"],
                          cond["vcm_in_v"] - pk["sa0"], tmp_path / "old")
    print(f"old sizes: at +peak ya {was['ya_hi']:.3f} V, loop amplifier margin "
          f"{was['maa_margin'] * 1e3:.0f} mV")
    assert was["maa_margin"] < LOOP_AMP_MARGIN_V


@pytest.fixture(scope="module")
def hand_tt(pdk, tmp_path_factory):
    return sizing.analyse("tt", folder=tmp_path_factory.mktemp("hand_tt"))


def test_integrating_capacitance_hand_against_the_benches(hand_tt, sch, ext):
    """The hand budget of the capacitance the outputs integrate on against the bench's AC
    measurement (c_int) at tt: the schematic's against the budget less the layout allowance,
    the extraction's against the whole budget, each within 2 % (measured: -1.3 % and -0.45 %:
    the CMFB pair's gate counted as cgg, a little short). A factor 2 on any MiM, or the
    CMFB MiM counted whole instead of half, moves either by 10 % or more."""
    parts = hand_tt["c_int_pF"]
    assert hand_tt["c_int"] == pytest.approx(sum(v for k, v in parts.items() if k != "total"))
    assert parts["total"] - parts["layout"] == pytest.approx(sch["tt"]["c_int"], rel=0.02)
    assert parts["total"] == pytest.approx(ext["tt"]["c_int"], rel=0.02)


def test_mim_side_is_the_hand_analysis(hand_tt, devices):
    """The four integrating MiM are square, all the same, at the side the hand analysis asks
    for 7.3 pF within 0.2 um (hand 26.6 um; the netlist's 26.5 um, set by the extraction,
    gives 7.29 pF there), and the hand's capacitance at the netlist's side is 7.3 pF within
    1 %."""
    sides = {(devices[n].params["W"], devices[n].params["L"]) for n in ("C1A", "C1B", "C2A", "C2B")}
    assert len(sides) == 1
    (w, length), = sides
    assert w == length
    assert abs(w - hand_tt["mim_side_um"]) <= 0.2
    assert hand_tt["c_int"] == pytest.approx(sizing.C1_TARGET_F * 1e12, rel=0.01)
