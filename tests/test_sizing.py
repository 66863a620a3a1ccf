"""Hand analysis of the integrator (blocks/gmc_int/sizing.py): the degeneration resistor from
the kit's model equation agrees with ngspice's value of the same device within 0.5 %, and
the branch currents follow the netlist's mirror ratios exactly."""
import pytest

from blocks.gmc_int import sizing
from kiln import kit, ngspice
from kiln.netlist import subckt


def test_degeneration_resistor_matches_ngspice(pdk, tmp_path):
    r_hand = sizing.degeneration_ohm("5p73", 5.76, "tt")
    deck = f"""* res check
.lib "{kit.spice_lib()}" tt
V1 a 0 1
XR a 0 0 sky130_fd_pr__res_high_po_5p73 L=5.76 mult=1
.control
op
let r = -1 / i(v1)
echo "$&r" > r.txt
.endc
.end
"""
    folder = ngspice.run_one(tmp_path / "r", deck, expect=["r.txt"])
    r_sim = float((folder / "r.txt").read_text())
    print(f"R(hand) {r_hand:.2f} ohm, R(ngspice) {r_sim:.2f} ohm")
    assert r_hand == pytest.approx(r_sim, rel=5e-3)
    assert sizing.degeneration_ohm("5p73", 5.76, "hh") > r_hand > sizing.degeneration_ohm("5p73", 5.76, "ll")


def test_branch_currents_follow_mirror_ratios(pdk):
    _, devs = subckt(sizing.SCHEMATIC, "gmc_int")
    by = {d.name: d for d in devs}
    c = sizing.branch_currents(by, 50e-6, 25e-6)
    assert c["tail"] == pytest.approx(50e-6 * 160 / 10)      # M2A W=160 over MT0 W=10, same L
    assert c["top"] == pytest.approx(50e-6 * 960 / 60)       # MT1 1:1, M3A 960 over MPT 60
    assert c["fold"] == pytest.approx(25e-6 * 560 / 40)      # MB1 1:1, M6A 560 over MPB 40
