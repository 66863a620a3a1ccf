"""Matched-pair R/C check (kiln.pairs) on hand-written netlists and on the integrator's
extraction.

Hand cases (tests/cases/pairs/, figures worked out in each file's header): a small
differential stage as Magic writes it (fingers apart, d/s swapped on one, sub-nodes .t/.n, an
intra-net capacitor), every figure exactly at the tolerance (C 5.0 %, R 5.0 %, R 0.5 ohm on a
25 % path): it passes and its R and C are the hand figures to 1e-12; one file per figure just
past it (C 5.1 %, R 5.11 % / 4.6 ohm, R 0.51 ohm): each fails on that figure alone.

The integrator (needs the kit; the layout, LVS and extraction are made if build/ lacks them,
~2 min): the table is printed and every pair must be within blocks/gmc_int/pairs.yaml's
tolerance (5 % on C, 5 % or 0.5 ohm on R; the common-centroid pairs: input C 5 % or 10 fF,
source C 5 % or 40 fF and R 5 % or 1 ohm; the tail's and the fold top's source nodes R 0.15 and
0.09 ohm: the reasons are in that file). A pair's own tolerance is tested
at and just past its figure on the hand cases. Two independent
checks of the figures: (1) the schematic-to-extraction map gives every schematic device the
extracted fingers whose widths (fets, MiM) or lengths (resistors) add up to its own, exactly;
(2) the same table on the reduced netlist (kiln.pexreduce: another network, exact but for
its shorts under 0.5 ohm) agrees with the full one to 1e-4 on C (seen 1e-6; a hard gate), and
on R it is never higher (a short only lowers R; a hard gate) and at most 15 % lower
(test_reduced_r_at_most_15_percent_lower, the unmet list's item check.reducer_r): the shorts add
up along a path between two multi-finger terminal groups, and both halves lose the same
ohms, so the pair differences stay; a factor of 2 (50 % lower) falls far outside, and a
reduced R above the full one (min and max swapped, a sign slip in the shorts) fails the
never-higher gate. Seen on the earlier fold top: 0 to 2.39 ohm, up to 9.0 %, on
MFA.d>MCA.s. Seen with the fold top's 132 fingers: 10.994 -> 8.755 ohm, 20.4 % lower, on
MFA.d>MCA.s (fa and fb alike), then 8.6 % on M2A.d>MCA.s and 9.0 % on MTA.d>M1A.s; every
other path 0 to 6.3 %. Seen with the source resistor rows (216-finger fold top): 23.7 % on
MFA.s>RFA1.r1 (efa and efb alike), 18.9 % on MFA.d>MCA.s, 15.2 % on MTA.d>M1A.s. MFA.d>MCA.s
is out of the 15 % bound: a LISTED MISS (data/
brief_items.yaml holds check.reducer_r as listed): the test FAILS, without failing the
session alone (tests/conftest.py), and is recorded in
build/items/check.reducer_r.json with every path's figures; it is not a passing check, and
the bound stays at 15 %.
"""
from pathlib import Path

import pytest

from kiln import BUILD, flow, pairs, pex
from kiln.netlist import subckt

CASES = Path(__file__).parent / "cases" / "pairs"
BLOCK = "gmc_int"


def _case(name, spec="dp_pairs.yaml"):
    return pairs.check(CASES / f"{name}.spice", CASES / "dp.spice", "dp", CASES / spec)


def _figures(res):
    return {r["pair"]: (r["c_f"], [x["r_ohm"] for x in r["paths"]]) for r in res["pairs"]}


def test_at_tolerance_passes_with_the_hand_figures():
    res = _case("dp_at_tol")
    print(pairs.table(res))
    f = _figures(res)
    assert f["input"][0] == pytest.approx([10e-15, 10.5e-15], rel=1e-12)
    assert f["input"][1] == [pytest.approx([90.0, 94.5], rel=1e-12)]
    assert f["source"][0] == pytest.approx([3e-15, 3e-15], rel=1e-12)
    assert f["source"][1] == [pytest.approx([2.0, 2.5], rel=1e-12)]
    assert res["ok"] and all(r["ok"] for r in res["pairs"])


@pytest.mark.parametrize("name, pair, figure", [("dp_past_c", "input", "C"),
                                                ("dp_past_r", "input", "R"),
                                                ("dp_past_abs", "source", "R")])
def test_just_past_tolerance_fails(name, pair, figure):
    res = _case(name)
    print(pairs.table(res))
    assert not res["ok"]
    bad = {(r["pair"], "C") for r in res["pairs"] if not r["c_ok"]}
    bad |= {(r["pair"], "R") for r in res["pairs"] for x in r["paths"] if not x["ok"]}
    assert bad == {(pair, figure)}


@pytest.mark.parametrize("name, pair, key, scale", [("dp_past_c", "input", "c_abs_ff", 1e15),
                                                    ("dp_past_abs", "source", "r_abs_ohm", 1.0)])
def test_a_pairs_own_tolerance_at_and_just_past(tmp_path, name, pair, key, scale):
    """A pair's own ``tolerance:`` replaces the file's keys it names for that pair alone: set
    to the failing figure's difference the pair passes, 1 % under it fails again, and the
    other pair keeps the file's tolerance."""
    import yaml
    res = _case(name)
    row = next(r for r in res["pairs"] if r["pair"] == pair)
    a, b = row["c_f"] if key == "c_abs_ff" else row["paths"][0]["r_ohm"]
    diff = abs(a - b) * scale
    doc = yaml.safe_load((CASES / "dp_pairs.yaml").read_text())
    for lim, ok in ((diff, True), (0.99 * diff, False)):
        doc["pairs"][pair]["tolerance"] = {key: lim}
        f = tmp_path / f"own_{ok}.yaml"
        f.write_text(yaml.safe_dump(doc))
        got = pairs.check(CASES / f"{name}.spice", CASES / "dp.spice", "dp", f)
        r = {x["pair"]: x for x in got["pairs"]}
        assert r[pair]["ok"] is ok and got["ok"] is ok, (lim, ok)
        assert r[pair]["tolerance"][key] == lim
        other = next(p for p in r if p != pair)
        assert r[other]["tolerance"][key] == pairs.load(CASES / "dp_pairs.yaml")[0][other][key]
    doc["pairs"][pair]["tolerance"] = {"c_relative": 0.1}
    f = tmp_path / "bad_key.yaml"
    f.write_text(yaml.safe_dump(doc))
    with pytest.raises(pairs.PairsError, match=r"bad_key\.yaml: pair .* unknown tolerance key 'c_relative'"):
        pairs.load(f)


def test_unmatched_extraction_and_bad_pairs_file_are_named():
    with pytest.raises(pairs.PairsError, match="does not match the schematic"):
        _case("dp_unmatched")
    with pytest.raises(pairs.PairsError, match=r"dp_bad_pairs\.yaml.*no device 'M9A'"):
        _case("dp_at_tol", "dp_bad_pairs.yaml")
    with pytest.raises(pairs.PairsError, match=r"nope\.yaml: missing"):
        _case("dp_at_tol", "nope.yaml")


# ------------------------------------------------------------------------ the integrator
@pytest.fixture(scope="module")
def extraction(pdk):
    full = BUILD / BLOCK / "pex" / f"{BLOCK}_pex.spice"
    if not (full.is_file() and flow.extracted(BLOCK).is_file()):
        flow.step_layout(BLOCK)
        flow.step_lvs(BLOCK)
        flow.step_pex(BLOCK)
    return full, flow.extracted(BLOCK)


def test_device_map_adds_up(extraction):
    ext = pex.read(extraction[0])
    ports, devs = subckt(flow.schematic(BLOCK), BLOCK)
    _, devmap = pairs.match(ext, ports, devs)
    for d in devs:
        same = [x for x in devs if devmap[x.name] == devmap[d.name]]   # merged parallel ones
        key = "L" if "res" in d.model else "W"
        want = sum(x.params[key] for x in same)
        got = sum(p[key.lower()] for _, _, _, p in devmap[d.name])
        assert got == pytest.approx(want, rel=1e-9), d.name


@pytest.fixture(scope="module")
def tables(extraction):
    """The pair table of the full extraction (pairs.run, which writes build/gmc_int/pairs.json)
    and of the reduced one."""
    full, red = extraction
    res = pairs.run(BLOCK)
    print(pairs.table(res))
    red_res = pairs.check(red, flow.schematic(BLOCK), BLOCK,
                          flow.ROOT / "blocks" / BLOCK / "pairs.yaml")
    return res, red_res


def _r_rows(res, red_res):
    """(pair, net, path, full R, reduced R) of every path of every pair."""
    return [(a["pair"], net, path, full_r, red_r)
            for a, b in zip(res["pairs"], red_res["pairs"])
            for x, y in zip(a["paths"], b["paths"])
            for net, path, full_r, red_r in zip(a["nets"], (x["a"], x["b"]), x["r_ohm"],
                                                y["r_ohm"])]


def test_integrator_pairs(tables):
    """Hard gate: every pair within blocks/gmc_int/pairs.yaml's tolerance; the reduced table's
    C the full one's to 1e-4 and its R never higher (a short only lowers R)."""
    res, red_res = tables
    for a, b in zip(res["pairs"], red_res["pairs"]):
        assert b["c_f"] == pytest.approx(a["c_f"], rel=1e-4), a["pair"]
    for pair, net, path, full_r, red_r in _r_rows(res, red_res):
        assert red_r <= full_r * (1 + 1e-6), (pair, net, path, full_r, red_r)
    assert res["ok"], "pairs out of tolerance:\n" + pairs.table(res)


@pytest.mark.item("check.reducer_r")
def test_reduced_r_at_most_15_percent_lower(tables, record_property):
    """The reduced extraction's path R at most 15 % below the full one's, on every path of
    every pair (the module doc gives the figures). A path further below is a listed miss
    (check.reducer_r), recorded with each path's figures, not a passing check."""
    rows = _r_rows(*tables)
    record_property("figure", "; ".join(
        f"{net} {path} {full_r:.3f} -> {red_r:.3f} ohm ({red_r / full_r - 1:+.1%})"
        for _, net, path, full_r, red_r in rows) + " (full -> reduced; at most 15 % lower)")
    out = [(net, path, round(full_r, 3), round(red_r, 3), f"{red_r / full_r - 1:+.1%}")
           for _, net, path, full_r, red_r in rows if red_r < 0.85 * full_r]
    assert not out, f"reduced R more than 15 % below the full extraction's at {out}"
