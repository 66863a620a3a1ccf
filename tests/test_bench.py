"""Benches of the integrator: tune interpolation and quasi-static HD3 (numerics, frozen
expectations), the two HD3 methods against each other on the schematic, Monte Carlo seed
repeatability.

Tolerances: tuned current and quasi-static HD3 of a known polynomial to 1e-9 relative /
0.01 dB (pure numerics). Quasi-static HD3 against the 1 MHz transient on the schematic: 3 dB
at every CI corner (measured: 0.2 to 2.5 dB, the largest at ss_hot_low, where the transient is
converged to 0.01 dB at 4x finer steps and 10x tighter reltol; the held stage's internal poles
are not all far enough above 1 MHz for a closer match)."""
import json

import numpy as np
import pytest

from blocks.gmc_int import bench
from kiln import BUILD, corners, flow, ngspice

BLOCK = "gmc_int"


def test_tuned_current_first_crossing():
    rows = [(10e-6, 500e-6), (20e-6, 700e-6), (40e-6, 900e-6), (80e-6, 800e-6), (160e-6, 950e-6)]
    it, ok = bench.tuned_current(rows, 800e-6)
    x = np.exp(np.interp(np.log(800e-6), np.log([700e-6, 900e-6]), np.log([20e-6, 40e-6])))
    assert ok and it == pytest.approx(x, rel=1e-9)
    it, ok = bench.tuned_current(rows, 1000e-6)     # out of range: nearest point, flagged
    assert not ok and it == 160e-6


def test_quasi_static_hd3_of_a_cubic():
    a1, a3, amp = 1e-3, -2e-3, 0.3
    v = np.linspace(-amp, amp, 241)
    want = 20 * np.log10(abs(a3 * amp ** 3 / 4) / (a1 * amp + 0.75 * a3 * amp ** 3))
    assert bench.quasi_static_hd3(v, a1 * v + a3 * v ** 3, amp) == pytest.approx(want, abs=0.01)


@pytest.fixture(scope="module")
def schematic_results(pdk):
    cs = corners.pick()
    files = [BUILD / BLOCK / "measure" / "schematic" / f"{c.name}.json" for c in cs]
    if not all(f.is_file() for f in files):
        flow.step_sim(BLOCK, "schematic")
    return {c.name: json.loads(f.read_text()) for c, f in zip(cs, files)}


def test_hd3_methods_agree_on_schematic(schematic_results):
    for name, r in schematic_results.items():
        print(f"{name}: HD3 transient {r['hd3']:.2f} dBc, quasi-static {r['hd3_qs']:.2f} dBc")
    for name, r in schematic_results.items():
        assert abs(r["hd3"] - r["hd3_qs"]) <= 3.0, name


def test_monte_carlo_seed_is_repeatable(schematic_results, tmp_path):
    """One seed run alone gives the offset it gave inside the 40-seed run (fixed seeds)."""
    mc = np.loadtxt(BUILD / BLOCK / "measure" / "schematic" / "mc_offset.txt")
    assert len(mc) == schematic_results["tt"]["mc_runs"] == 40
    assert sorted(mc[:, 0].astype(int)) == list(range(1, 41))
    cond = bench.conditions()
    tt = corners.pick("tt")[0]
    seed = 7
    deck = bench.mc_deck(tt, "tt_mm", flow.schematic(BLOCK), cond,
                         schematic_results["tt"]["itune_uA"] * 1e-6, [seed])
    folder = ngspice.run_one(tmp_path / "mc", deck, expect=["mc.txt"])
    s, iout, gm = map(float, (folder / "mc.txt").read_text().split())
    assert iout / gm * 1e3 == pytest.approx(mc[mc[:, 0] == seed, 1][0], rel=1e-4)
