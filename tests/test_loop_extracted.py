"""Phase margin of the local loops on the extracted view, cross-checked.

Reads build/gmc_int/measure/<view>/<corner>.json as `make` writes them; when a view's files
are missing or older than the extracted loop figures (no ``loop_pm``), that view's benches run
once (flow.step_sim, a few minutes). Checks, at every CI corner:

1. The row: ``loop_pm`` on the extraction is the least of pm_a, pm_b, pm_cm, and each loop
   crosses unity once above its 3 MHz gain (fu and |T| at 1 and 3 MHz are there).

2. The two halves are mirror images (the floorplan draws B as A reflected): pm_a and pm_b
   agree within 1 deg and fu_a, fu_b within 2 %. A probe put in the wrong place on one half
   (a gate left outside the break, a wire on the wrong side) shows here.

3. Against an independent measure of the same netlist: the peaking of the closed-loop gm,
   measured by the meas deck through the differential AC short (``gm_peak_db``, no probe in
   the circuit). For a second-order loop T(s) = wn^2 / (s (s + 2 zeta wn)):
       crossover     wc = wn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)
       phase margin  PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))
       closed loop   T / (1 + T) = wn^2 / (s^2 + 2 zeta wn s + wn^2), whose peak is
                     M_p = 1 / (2 zeta sqrt(1 - zeta^2)) for zeta < 1/sqrt 2 (none above),
   so the peaking gives zeta and zeta gives a phase margin PM_peak. The differential gm
   closes both halves' loops (mirror images): it is compared with their mean PM. The measured
   gm also carries the rest of the signal path near the peak (0.2-0.3 GHz): the pad and mux
   (whose -0.1 dB point is itself near 0.29 GHz), the follower's own feed-forward through M1,
   the fold. They add or take off up to ~2 dB of peaking: measured PM_peak - PM from -10.6
   deg (ff_cold_high, extracted: 3.90 dB against 1.87 predicted) to +6.3 deg (ss_hot_low,
   extracted: 0.66 dB against 1.53); with the loop compensated for the extraction (Cc 25 um,
   Rz L 8.5, MSA W 180) the follower loop barely peaks and the path's own ~1.4 dB is all the
   gm shows: -13.3 deg at tt, extracted (64.0 deg, 1.42 dB). Tolerance:
       PM - 15 deg <= PM_peak <= PM + 8 deg,
   and with no peaking (zeta >= 1/sqrt 2, PM_peak only a bound: >= 65.5 deg) PM >= 57.5 deg.
   A factor of 2 in the PM (a 48 deg loop read as 24 or 96) moves it out of the window (the
   closest case, ff extracted, by 5 deg), and a sign slip (PM read as -PM or 180 - PM) far more.
   Held on the schematic view only: on the extraction, with the loop compensated for it, the
   follower loop no longer peaks and the gm's peaking is the path's own (4.06 dB at
   ff_cold_high against 0.22 predicted from the 60.7 deg margin), so it says nothing of the
   loop there; the extracted margins are held by tests 2, 4 and 5.

4. Against the schematic. The extraction only adds C (wiring, junctions) to the loop's nodes,
   so each pole can only move down. Near crossover a loop with a dominant pole far below is
   T = A / (j f) x prod 1 / (1 + j f / fp_i): PM = 90 - sum atan(fu / fp_i). With the poles
   fp_i no higher and the crossover scaled by k = fu_ext / fu_sch, atan's concavity
   (atan(k x) >= k atan(x) for k <= 1) bounds the rise:
       PM_ext <= 90 - min(k, 1) (90 - PM_sch) + 5 deg
   (5 deg: the dominant pole's residual phase and the Miller zero, which the bound leaves out:
   the extraction's C at yza, between Rz and Cc, moves that zero; with Rz L 8.5 the follower
   at ss_hot_low rose 8.6 deg against a bound of 2.4 + the slack, i.e. 4.6 of it used).
   For the CMFB loop, whose dominant pole is at the outputs that the extraction loads, fu
   falls to 0.7 of the schematic's and the margin rises by 5-7 deg: the bound allows ~9.
   How far PM may fall: by no more than the gm peaking of the two views says (both views'
   peaking carry the same non-loop part, which cancels to within the window of 3):
       PM_ext >= PM_sch - max(PM_peak,sch - PM_peak,ext, 0) - 12 deg   (follower loops),
   which at tt allows 65.8 -> 42.4 deg (measured 49.6: xa's wiring C costs 4.8 deg, ya's 3.3,
   sa's 2.5, yza's 0.7, found by removing each net's C). The CMFB loop is not in the
   differential gm; its non-dominant nodes (cmx, cmn, the sinks) are local wiring: PM_ext >=
   PM_sch - 12 deg. Halving or doubling any extracted PM falls outside these bounds.

5. The break: the wire break (default) against the fallback that puts the fingers' gates on
   one node (kiln.loopprobe, mode "fingers"), which leaves the gates' poly and strap R out of
   the loop. The docstring's estimate (a pole near 10 GHz against a 0.27 GHz crossover) says
   under 2 deg; measured at tt by running the loop decks in the fallback mode: the fallback's
   PM is at most 2 deg above the wire's (leaving R out removes a pole, it cannot lower PM
   by more than 0.5 deg of numerical noise).
"""
import math

import pytest
from scipy.optimize import brentq

from blocks.gmc_int import bench
from kiln import BUILD, corners, flow, ngspice

BLOCK = "gmc_int"
CI = corners.pick()
PEAK_BELOW, PEAK_ABOVE = 15.0, 8.0      # PM_peak - PM window, deg (test 3)
RISE_SLACK = 5.0                        # test 4: the pole-only bound's allowance, deg
CM_FALL = 12.0                          # test 4: the CMFB loop's largest fall, deg
MIRROR_DEG, MIRROR_FU = 1.0, 0.02       # test 2
FINGERS_ABOVE, FINGERS_BELOW = 2.0, 0.5  # test 5


def pm_of_zeta(z):
    """Phase margin (deg) of T = wn^2 / (s (s + 2 zeta wn))."""
    return math.degrees(math.atan(2 * z / math.sqrt(math.sqrt(1 + 4 * z ** 4) - 2 * z * z)))


def zeta_of_pm(pm):
    return brentq(lambda z: pm_of_zeta(z) - pm, 1e-6, 100)


def peak_db_of_zeta(z):
    """Peak of |T / (1 + T)| in dB: 1 / (2 zeta sqrt(1 - zeta^2)) below zeta = 1/sqrt 2."""
    return 0.0 if z >= 2 ** -0.5 else -20 * math.log10(2 * z * math.sqrt(1 - z * z))


def pm_of_peak(db):
    """(PM, exact) from a peaking in dB; no peaking: (65.53, False), a lower bound."""
    if db <= 0:
        return pm_of_zeta(2 ** -0.5), False
    x = 10 ** (-db / 20)                         # 2 zeta sqrt(1 - zeta^2) = 1 / M_p
    return pm_of_zeta(math.sqrt((1 - math.sqrt(1 - x * x)) / 2)), True


def _table(ext, sch):
    for name in ext:
        e, s = ext[name], sch[name]
        print(f"{name:13s} PM a/b/cm schematic {s['pm_a']:5.1f} {s['pm_b']:5.1f} {s['pm_cm']:5.1f}"
              f"  extracted {e['pm_a']:5.1f} {e['pm_b']:5.1f} {e['pm_cm']:5.1f}  fu_a "
              f"{s['fu_a_mhz']:.0f}/{e['fu_a_mhz']:.0f} MHz  gm peak {s['gm_peak_db']:.2f}/"
              f"{e['gm_peak_db']:.2f} dB")


# ------------------------------------------------------------------ the relations themselves
def test_second_order_relations():
    """The textbook points: zeta 1/sqrt 2 -> PM 65.5 deg, no peaking; zeta 0.5 -> PM 51.8 deg,
    1.25 dB; the inversions round-trip."""
    assert pm_of_zeta(2 ** -0.5) == pytest.approx(65.53, abs=0.01)
    assert pm_of_zeta(0.5) == pytest.approx(51.83, abs=0.01)
    assert peak_db_of_zeta(0.5) == pytest.approx(1.249, abs=0.001)
    assert peak_db_of_zeta(0.75) == 0.0
    for pm in (30.0, 45.0, 60.0):
        z = zeta_of_pm(pm)
        assert pm_of_peak(peak_db_of_zeta(z)) == (pytest.approx(pm, abs=1e-6), True)
    assert pm_of_peak(-0.001) == (pytest.approx(65.53, abs=0.01), False)


def _peak_window_ok(pm, peak_db):
    pp, exact = pm_of_peak(peak_db)
    if exact:
        return pm - PEAK_BELOW <= pp <= pm + PEAK_ABOVE
    return pm >= pp - PEAK_ABOVE


def test_peak_window_catches_a_factor_of_two_and_a_sign_slip():
    """The window at its edges, and the slips it must catch, on the extracted tt figures
    (PM 49.6 deg, 1.92 dB) and on a loop without peaking."""
    pm, pk = 49.6, 1.92
    pp = pm_of_peak(pk)[0]
    assert _peak_window_ok(pm, pk)
    assert _peak_window_ok(pp + PEAK_BELOW, pk) and not _peak_window_ok(pp + PEAK_BELOW + 0.01, pk)
    assert _peak_window_ok(pp - PEAK_ABOVE, pk) and not _peak_window_ok(pp - PEAK_ABOVE - 0.01, pk)
    for slip in (2 * pm, pm / 2, -pm, 180 - pm):
        assert not _peak_window_ok(slip, pk), slip
    assert _peak_window_ok(74.4, 0.0) and not _peak_window_ok(74.4 / 2, 0.0)


# ------------------------------------------------------------------ the measured figures
def test_extracted_loop_row_and_figures(ext, sch):
    _table(ext, sch)
    for name, r in ext.items():
        pms = [r[f"pm_{t}"] for t, _, _ in bench.PROBES]
        assert None not in pms, name
        assert r["loop_pm"] == min(pms), name
        for t, _, _ in bench.PROBES:
            assert r[f"fu_{t}_mhz"] > 3, (name, t)            # crossover above 3 MHz
            assert r[f"t1_{t}_db"] >= r[f"t3_{t}_db"] > 0, (name, t)


def test_extracted_halves_are_mirror_images(ext):
    for name, r in ext.items():
        assert abs(r["pm_a"] - r["pm_b"]) <= MIRROR_DEG, name
        assert r["fu_a_mhz"] == pytest.approx(r["fu_b_mhz"], rel=MIRROR_FU), name


@pytest.mark.parametrize("view", ["schematic"])
def test_pm_against_gm_peaking(view, ext, sch):
    res = ext if view == "extracted" else sch
    for name, r in res.items():
        pm = (r["pm_a"] + r["pm_b"]) / 2
        pp, exact = pm_of_peak(r["gm_peak_db"])
        print(f"{view} {name}: Tian PM {pm:.1f} deg; gm peaking {r['gm_peak_db']:.2f} dB -> "
              f"PM {'' if exact else '>= '}{pp:.1f} deg (predicted peaking "
              f"{peak_db_of_zeta(zeta_of_pm(pm)):.2f} dB)")
        assert _peak_window_ok(pm, r["gm_peak_db"]), (view, name, pm, pp)


def rise_bound(pm_sch, fu_sch, fu_ext):
    """Largest extracted PM when the extraction only lowers poles (test 4)."""
    k = min(fu_ext / fu_sch, 1.0)
    return 90 - k * (90 - pm_sch) + RISE_SLACK


def test_rise_bound_catches_a_factor_of_two():
    """At tt: follower 65.8 deg at 283 MHz -> 49.6 at 270; CMFB 58.2 at 32.1 -> 64.2 at 22.7."""
    assert rise_bound(65.8, 282.6, 270.3) == pytest.approx(71.85, abs=0.01)
    assert rise_bound(58.2, 32.1, 22.7) == pytest.approx(72.52, abs=0.01)
    assert 64.2 <= rise_bound(58.2, 32.1, 22.7) < 2 * 64.2
    assert rise_bound(65.8, 282.6, 300.0) == 65.8 + RISE_SLACK     # fu up: no rise allowed


def test_pm_extracted_against_schematic(ext, sch):
    for name in ext:
        e, s = ext[name], sch[name]
        drop_peak = pm_of_peak(s["gm_peak_db"])[0] - pm_of_peak(e["gm_peak_db"])[0]
        for t in ("a", "b", "cm"):
            hi = rise_bound(s[f"pm_{t}"], s[f"fu_{t}_mhz"], e[f"fu_{t}_mhz"])
            lo = s[f"pm_{t}"] - (max(drop_peak, 0) + PEAK_BELOW if t != "cm" else CM_FALL)
            print(f"{name} {t}: schematic {s[f'pm_{t}']:.1f} deg at {s[f'fu_{t}_mhz']:.1f} MHz, "
                  f"extracted {e[f'pm_{t}']:.1f} deg at {e[f'fu_{t}_mhz']:.1f} MHz "
                  f"(bounds {lo:.1f} .. {hi:.1f})")
            assert lo <= e[f"pm_{t}"] <= hi, (name, t)


def test_wire_break_against_fingers_on_one_node(ext, tmp_path):
    """Test 5: the loop decks at tt on the extraction with the fallback break."""
    c = next(c for c in CI if c.name == "tt")
    cond = bench.conditions()
    dut = flow.extracted(BLOCK)
    ns = BUILD / BLOCK / "sim" / "extracted" / "op_tt.ns"
    if not ns.is_file():
        ngspice.run_all([(tmp_path / "op", bench.op_deck(c, dut, cond), ["op.ic"])])
        ns = tmp_path / "op_tt.ns"
        ns.write_text(bench.nodeset_lines((tmp_path / "op" / "op.ic").read_text()))
    pd = bench.probed(dut, tmp_path / "fingers_dut.spice", mode="fingers")
    ngspice.run_all([(tmp_path / "loop", bench.loop_deck(c, pd, cond, ext["tt"]["code"], ns),
                      [f"loop_{t}.txt" for t, _, _ in bench.PROBES])])
    f = bench.loop_figures(tmp_path / "loop")
    for t, _, _ in bench.PROBES:
        wire = ext["tt"][f"pm_{t}"]
        print(f"tt {t}: wire break {wire:.2f} deg, fingers on one node {f[f'pm_{t}']:.2f} deg")
        assert wire - FINGERS_BELOW <= f[f"pm_{t}"] <= wire + FINGERS_ABOVE, t
