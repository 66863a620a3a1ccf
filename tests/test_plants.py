"""Planted faults on copies of the integrator layout: the sign-off checks must catch each.

(a) a met1 square at half the m1.2 spacing beside a met1 shape: both kit DRC decks must
    report the met1 spacing rule;
(b) one degeneration resistor shorted in the layout (a met1 rectangle from RA1's end pad to
    its other end pad, over its body; RA1 and RA2 are RA's two parallel units, so RA is
    shorted): LVS must fail, and on the extracted netlist, after bias tune, the
    transconductance and HD3 rows must both fail (the brief's proof);
(c) one degeneration unit (RA1) drawn 15 % shorter than the schematic's by the generator: LVS
    must report a property error on it;
(d) the via2 where RA1's r0 stub meets its track removed (an opened net): LVS must fail;
(e) one side's degeneration resistor at half width (RA1 and RA2 drawn as res_high_po_2p85 at
    the schematic's L; the schematic's are 5p73): LVS must fail, and on the extracted netlist
    at hh (the corner whose resistors are highest: 1.8 V, 27 C, the hh section) the tune loop
    runs out of range and the gm row fails. Its HD3 is printed, not asserted: the brief's
    proof "halving one side's degeneration resistor width must fail HD3" is not met by
    measurement (issue 7 note). RA and RB sit in series on the floating centre node mid, so
    only their sum sets gm, the tune loop restores it with more trim, and the kit's
    res_high_po model is linear (its voltage coefficient is commented out in the kit), so a
    narrower resistor adds no distortion of its own (measured on the previous layout, tt,
    extracted: -73.5 dBc with the fault against -72.8 without).
Each plant runs in its own folder under build/gmc_int/plants/.
"""
import json

import pytest

from kiln import BUILD, corners, drc, flow, lvs, plants, spec

BLOCK = "gmc_int"


@pytest.fixture(scope="module")
def layout(pdk):
    info = BUILD / BLOCK / "layout.json"
    if not info.is_file():
        flow.step_layout(BLOCK)
    return json.loads(info.read_text())


@pytest.fixture(scope="module")
def rows():
    return {r.id: r for r in spec.load(flow.schematic(BLOCK).parent / "spec.yaml").rows}


def _extracted_at(gds, folder, corner):
    """Extract the planted copy and run the benches at one corner; its measurement dict."""
    from blocks.gmc_int import bench
    x = flow.extract(BLOCK, gds, folder / "pex")
    return bench.run(corners.pick(corner), "extracted", x["reduced"]["path"], folder,
                     mc=False, loop=False)[corner]


@pytest.fixture(scope="module")
def benched(shorted, halfwidth):
    """The two plants that need the benches (the shorted resistor at tt, the half-width one at
    hh), extracted and simulated at the same time, each in its own folder: {plant: results}."""
    from concurrent.futures import ThreadPoolExecutor
    plan = {"short": (shorted, "tt"), "halfwidth": (halfwidth, "hh")}
    with ThreadPoolExecutor(len(plan)) as ex:
        futs = {k: ex.submit(_extracted_at, p[1], p[0], c) for k, (p, c) in plan.items()}
        return {k: f.result() for k, f in futs.items()}


def test_spacing_cut_fails_drc(layout):
    d = BUILD / BLOCK / "plants" / "spacing_cut"
    gds = d / f"{BLOCK}.gds"
    what = plants.spacing_cut(layout["gds"], BLOCK, gds)
    m = drc.magic_drc(gds, BLOCK, d)
    k = drc.klayout_drc(gds, BLOCK, d)
    print(f"planted {what}: Magic {m['rules']}, KLayout {k['rules']}")
    assert m["rules"].get("met1.2", 0) >= 1, m["rules"]
    assert k["rules"].get("m1.2", 0) >= 1, k["rules"]


@pytest.fixture(scope="module")
def shorted(layout):
    d = BUILD / BLOCK / "plants" / "short_ra"
    gds = d / f"{BLOCK}.gds"
    land = layout["landings"]
    what = plants.short_pads(layout["gds"], BLOCK, gds, land["RA1.r0.pad"], land["RA1.r1.pad"])
    return d, gds, what


def test_shorted_degeneration_fails_lvs(shorted):
    d, gds, what = shorted
    r = lvs.lvs(gds, BLOCK, flow.schematic(BLOCK), d / "lvs", quiet=True)
    print(f"planted {what}: LVS {r['summary']}")
    assert not r["match"]


def test_shorted_degeneration_breaks_gm_and_hd3(shorted, benched, rows):
    d, gds, what = shorted
    t = benched["short"]
    print(f"planted {what}: extracted after tune: gm {t['gm']:.1f} uA/V (limit "
          f"{rows['gm'].limit_text()}), HD3 {t['hd3']:.1f} dBc (limit {rows['hd3'].limit_text()}), "
          f"tune code {t['code']} (in range: {t['tune_in_range']})")
    assert not rows["gm"].ok(t["gm"])
    assert not rows["hd3"].ok(t["hd3"])


def test_missized_resistor_is_lvs_property_error(layout):
    from blocks.gmc_int import layout as lay
    from kiln.netlist import subckt
    d = BUILD / BLOCK / "plants" / "missized_ra"
    gds = d / f"{BLOCK}.gds"
    l_sch = {x.name: x for x in subckt(flow.schematic(BLOCK), BLOCK)[1]}["RA1"].params["L"]
    l_bad = round(0.85 * l_sch, 2)
    lay.build(gds, resize={"RA1": {"L": l_bad}})
    r = lvs.lvs(gds, BLOCK, flow.schematic(BLOCK), d / "lvs", quiet=True)
    print(f"planted RA1 drawn at L={l_bad} um (schematic {l_sch}): LVS {r['summary']}")
    assert not r["match"] and r["property_errors"] >= 1


def test_opened_net_fails_lvs(layout):
    d = BUILD / BLOCK / "plants" / "open_ra"
    gds = d / f"{BLOCK}.gds"
    what = plants.open_via(layout["gds"], BLOCK, gds, layout["landings"]["RA1.r0"])
    r = lvs.lvs(gds, BLOCK, flow.schematic(BLOCK), d / "lvs", quiet=True)
    print(f"planted {what}: LVS {r['summary']}")
    assert not r["match"]


@pytest.fixture(scope="module")
def halfwidth(layout):
    from blocks.gmc_int import layout as lay
    d = BUILD / BLOCK / "plants" / "halfwidth_ra"
    gds = d / f"{BLOCK}.gds"
    half = "sky130_fd_pr__res_high_po_2p85"
    lay.build(gds, resize={"RA1": {"model": half}, "RA2": {"model": half}})
    return d, gds, f"RA1 and RA2 drawn as {half} (half the schematic's width)"


def test_halfwidth_degeneration_fails_lvs(halfwidth):
    d, gds, what = halfwidth
    r = lvs.lvs(gds, BLOCK, flow.schematic(BLOCK), d / "lvs", quiet=True)
    print(f"planted {what}: LVS {r['summary']} ({r['mismatches']} mismatches, "
          f"{r['property_errors']} property errors)")
    assert not r["match"] and r["mismatches"] + r["property_errors"] >= 1


def test_halfwidth_degeneration_fails_gm_at_hh(halfwidth, benched, rows):
    d, gds, what = halfwidth
    t = benched["halfwidth"]
    print(f"planted {what}: extracted at hh after tune: gm {t['gm']:.1f} uA/V (limit "
          f"{rows['gm'].limit_text()}), code {t['code']} (in range: {t['tune_in_range']}), "
          f"HD3 {t['hd3']:.1f} dBc (limit {rows['hd3'].limit_text()}; not asserted, see the "
          f"module doc)")
    assert not t["tune_in_range"]
    assert not rows["gm"].ok(t["gm"])
