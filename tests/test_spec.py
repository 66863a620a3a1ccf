"""The specification table (blocks/gmc_int/spec.yaml), its checker (kiln.spec) and the brief.

Pure Python, no kit, no simulator. Tolerances: the gates are exact. Each limit L of each row is
checked in each of the row's views at each corner it is measured at: the value exactly L
passes, the value just past it fails (L -/+ 1e-6 x max(|L|, 1) on measured rows; one count on
the sign-off rows, whose limit is 0 errors / mismatches). JSON round-trips these floats
exactly, so the checker sees the very value written.
"""
import json
import re
import subprocess
import sys

import pytest
import yaml

from kiln import FIXTURES, ROOT, corners, flow, spec

from conftest import scratch_project

SPEC = ROOT / "blocks" / "gmc_int" / "spec.yaml"
CASES = ROOT / "tests" / "cases" / "spec"
CORNERS = ["tt", "ss_hot_low", "ff_cold_high"]
CI = [c.name for c in corners.pick()]
GOOD = {"gm": 850.0, "dc_gain": 66.0, "hd3": -74.0, "noise": 12.0, "idd": 3.2,
        "offset_sigma": 1.1, "cosim_32clk": 0.4, "loop_pm": 55.0, "pad_cap": 0.7, "mux_ron": 150.0,
        "bw_01db": 25.0}
SIGNOFF_OK = {"drc_magic": 0, "drc_klayout": 0, "lvs": 0}


def write(build, values=GOOD, signoff=None, corners=CORNERS, views=("schematic", "extracted")):
    for v in views:
        d = build / "measure" / v
        d.mkdir(parents=True, exist_ok=True)
        for c in corners:
            (d / f"{c}.json").write_text(json.dumps(values))
    (build / "signoff.json").write_text(json.dumps(signoff if signoff is not None else SIGNOFF_OK))


@pytest.fixture
def run(repos):
    def _run(build, released="0", spec_path=SPEC, corners=CORNERS):
        return spec.check("gmc_int", spec_path, corners, build_dir=build,
                          repo=repos[released == "1"])
    return _run


def unmet_ids(res):
    return [r.row.id for r in res.unmet]


def rows():
    return {r.id: r for r in spec.load(SPEC).rows}


# ------------------------------------------------------------------------ the table itself
def test_spec_has_every_row_of_the_brief():
    s = spec.load(SPEC)
    ids = [r.id for r in s.rows]
    brief = list(spec.BRIEF_ROWS["gmc_int"])
    assert [i for i in ids if i in brief] == brief            # every brief row, in order
    assert [i for i in ids if i not in brief] == ["loop_pm"]  # the one row the project added
    by = {r.id: r for r in s.rows}
    assert by["loop_pm"].origin == "project" and by["loop_pm"].min == 45
    assert by["loop_pm"].status == "binding" and by["loop_pm"].unit == "deg"
    assert all(by[k].origin == "brief" for k in brief)
    assert (by["gm"].min, by["gm"].max) == pytest.approx((809.4, 894.6))
    assert by["offset_sigma"].iterations == 40 and by["offset_sigma"].corners == ["tt"]
    assert {r.id for r in s.rows if r.status == "stretch"} == {"pad_cap", "mux_ron", "bw_01db"}
    assert all(by[k].views == ["layout"] and by[k].max == 0 and by[k].status == "binding"
               for k in ("drc_magic", "drc_klayout", "lvs"))
    # the brief's invariant as a row: within 2 % of full scale at typical and two extreme corners
    c = by["cosim_32clk"]
    assert (c.max, c.min, c.status, c.unit) == (2, None, "binding", "%FS")
    assert c.corners == ["tt", "ss_hot_low", "ff_cold_high"] and "extracted" in c.views
    # no limit eased: noise holds the brief's 20 nV/rtHz
    assert by["noise"].max == 20 and by["noise"].brief == "<= 20 nV/rtHz"
    assert not hasattr(by["noise"], "revised")


def test_good_values_meet_every_row(tmp_path, run):
    """GOOD (the values the gate tests start from) must hold every row, so that each gate
    test's single change is the only cause of a miss."""
    write(tmp_path, corners=CI)
    res = run(tmp_path, released="1", corners=CI)
    assert set(GOOD) | set(SIGNOFF_OK) == set(rows())
    assert res.unmet == [] and res.exit_code == 0 and all(r.met for r in res.rows)
    assert "binding rows not met (0): none" in res.table


# ------------------------------------------------------------------------ gates, every limit
def _gate_cases():
    out = []
    for r in spec.load(SPEC).rows:
        for side in ("min", "max"):
            if getattr(r, side) is None:
                continue
            for view in r.views:
                out.append(pytest.param(r.id, side, view, id=f"{r.id}-{side}-{view}"))
    return out


def _past(limit, side, view):
    if view == "layout":                        # counts: one error / mismatch more
        return limit + 1 if side == "max" else limit - 1
    eps = 1e-6 * max(abs(limit), 1.0)
    return limit + eps if side == "max" else limit - eps


@pytest.mark.parametrize("rid, side, view", _gate_cases())
def test_gate_at_and_just_past_the_limit(tmp_path, monkeypatch, run, rid, side, view):
    """At every corner the row is measured at: the limit itself passes, a value 1e-6
    (relative) past it - one count on sign-off rows - makes the row unmet (binding rows: in
    the unmet rows; stretch rows: FAIL in the table, never in the list)."""
    loaded, load = spec.load(SPEC), spec.load
    monkeypatch.setattr(spec, "load", lambda p: loaded if p == SPEC else load(p))  # speed only
    row = rows()[rid]
    limit = getattr(row, side)
    past = _past(limit, side, view)
    where = ["layout"] if view == "layout" else [c for c in CI if not row.corners or c in row.corners]
    assert where, f"{rid}: measured at no CI corner"
    for c in where:
        for value, ok in ((limit, True), (past, False)):
            b = tmp_path / f"{c}_{'at' if ok else 'past'}"
            write(b, corners=CI)
            if view == "layout":
                (b / "signoff.json").write_text(json.dumps({**SIGNOFF_OK, rid: value}))
            else:
                (b / "measure" / view / f"{c}.json").write_text(json.dumps({**GOOD, rid: value}))
            res = run(b, corners=CI)
            rr = next(r for r in res.rows if r.row.id == rid)
            assert rr.met is ok, (c, value, rr.reasons)
            assert [r.row.id for r in res.rows if not r.met] == ([] if ok else [rid])
            if row.status == "binding":
                assert unmet_ids(res) == ([] if ok else [rid])
            else:
                assert unmet_ids(res) == []
            line = next(ln for ln in res.table.splitlines() if ln.startswith(rid + " "))
            assert line.endswith("pass" if ok else "FAIL"), line
            if not ok and view != "layout":
                assert rr.reasons == [f"{c}/{view[0]} {spec._fmt(value)} vs {row.limit_text()}"]


# ------------------------------------------------------------------------ sign-off from the flow
def _signoff(tmp_path, monkeypatch, run, lvs_json, drc_json=None):
    """kiln.flow.step_signoff on fake drc.json / lvs.json in a temporary build folder, then
    the checker on the signoff.json it wrote."""
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    b = tmp_path / "gmc_int"
    write(b, corners=CORNERS)
    (b / "signoff.json").unlink()
    (b / "drc.json").write_text(json.dumps(drc_json or {"magic": {"errors": 0, "rules": {}},
                                                        "klayout": {"errors": 0, "rules": {}}}))
    (b / "lvs.json").write_text(json.dumps(lvs_json))
    flow.step_signoff("gmc_int")
    so = json.loads((b / "signoff.json").read_text())
    return so, run(b)


@pytest.mark.parametrize("lvs_json, value", [
    ({"match": True, "mismatches": 0, "property_errors": 0}, 0),
    ({"match": False, "mismatches": 3, "property_errors": 0}, 3),
    ({"match": False, "mismatches": 0, "property_errors": 1}, 1),     # property error alone
    ({"match": False, "mismatches": 0, "property_errors": 0}, 1),     # e.g. pins only
], ids=["match", "mismatch", "property_error_alone", "no_match_no_count"])
def test_lvs_row_from_step_signoff(tmp_path, monkeypatch, run, lvs_json, value):
    so, res = _signoff(tmp_path, monkeypatch, run, lvs_json)
    assert so["lvs"] == value
    assert unmet_ids(res) == ([] if value == 0 else ["lvs"])


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_one_drc_error_from_step_signoff_fails(tmp_path, monkeypatch, run, tool):
    drc = {"magic": {"errors": 0, "rules": {}}, "klayout": {"errors": 0, "rules": {}}}
    drc[tool] = {"errors": 1, "rules": {"m1.2": 1}}
    so, res = _signoff(tmp_path, monkeypatch, run, {"match": True, "mismatches": 0,
                                               "property_errors": 0}, drc)
    assert so[f"drc_{tool}"] == 1
    assert unmet_ids(res) == [f"drc_{tool}"]


# ------------------------------------------------------------------------ reporting
def test_failing_row_is_listed_with_value(tmp_path, run):
    write(tmp_path)
    (tmp_path / "measure/extracted/ss_hot_low.json").write_text(json.dumps({**GOOD, "hd3": -65}))
    res = run(tmp_path)
    assert unmet_ids(res) == ["hd3"]
    assert "ss_hot_low/e -65 vs <= -70" in res.unmet[0].reasons[0]
    assert "-74/-65*" in res.table
    assert res.exit_code == 0          # not released yet: misses are listed, not fatal


def test_not_measured_row_is_unmet(tmp_path, run):
    write(tmp_path, {k: v for k, v in GOOD.items() if k != "noise"},
          signoff={"drc_magic": 0, "drc_klayout": None, "lvs": 0})
    res = run(tmp_path)
    assert unmet_ids(res) == ["noise", "drc_klayout"]
    assert all(r.reasons == ["not measured"] for r in res.unmet)
    unmet_part = res.table.split("binding rows not met")[1]
    assert "(2): noise, drc_klayout" in unmet_part


def test_partly_measured_row_is_unmet(tmp_path, run):
    write(tmp_path, views=("schematic",))
    res = run(tmp_path)
    assert "gm" in unmet_ids(res) and "loop_pm" in unmet_ids(res)   # both rows: both views
    gm = next(r for r in res.unmet if r.row.id == "gm")
    assert gm.reasons[0].startswith("not measured at tt/e")


def test_stretch_rows_never_in_unmet_list(tmp_path, run):
    write(tmp_path, {**GOOD, "pad_cap": 3.0, "mux_ron": None, "bw_01db": 2.0})
    res = run(tmp_path, released="1")
    assert res.unmet == [] and res.exit_code == 0
    stretch = {r.row.id: r for r in res.rows if r.row.status == "stretch"}
    assert not any(r.met for r in stretch.values())
    lines = res.table.split("binding rows not met")
    assert "pad_cap" in lines[0] and "pad_cap" not in lines[1]


def test_released_mode_fails_on_miss(tmp_path, run):
    write(tmp_path, signoff={"drc_magic": 3, "drc_klayout": 0, "lvs": 0})
    assert run(tmp_path, released="1").exit_code == 1
    assert run(tmp_path, released="0").exit_code == 0


def _cli(project, build, *extra):
    return subprocess.run([sys.executable, "-m", "kiln.spec", "gmc_int", "--corners",
                           ",".join(CORNERS), "--build", str(build), *extra], cwd=project,
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})


def test_cli_prints_table_writes_report_and_exits(tmp_path):
    """In a tagged repository the CLI exits 1 on a miss; untagged, 0."""
    write(tmp_path / "b", {**GOOD, "gm": 700.0})
    for tag, rc in ((None, 0), ("v0.1", 1)):
        proj = scratch_project(tmp_path / f"proj_{tag}", tag=tag)
        p = _cli(proj, tmp_path / "b")
        assert p.returncode == rc, p.stderr
    assert "released: 1 binding row(s) unmet -> exit 1" in p.stderr
    out = p.stdout
    assert out == (tmp_path / "b" / "spec_report.txt").read_text()
    assert "852 uA/V +-5%" in out and "809.4..894.6" in out
    assert "binding rows not met (1): gm;" in out
    assert "gm/" not in out.split("binding rows not met")[1]
    assert max(len(line) for line in out.splitlines()) <= 120


def test_cli_passes_when_released_and_met(tmp_path):
    write(tmp_path / "b")
    p = _cli(scratch_project(tmp_path / "proj", tag="v0.1"), tmp_path / "b")
    assert p.returncode == 0, p.stderr
    assert "binding rows not met (0): none" in p.stdout


def test_cli_fails_when_git_cannot_tell(tmp_path):
    """A copy that is no git repository: the release state is unknown, and that is an error
    (exit 2), never "not released"."""
    import shutil
    proj = scratch_project(tmp_path / "proj")
    shutil.rmtree(proj / ".git")
    write(tmp_path / "b")
    # GIT_CEILING_DIRECTORIES: git must not find a repository enclosing the copy
    p = subprocess.run([sys.executable, "-m", "kiln.spec", "gmc_int", "--corners",
                        ",".join(CORNERS), "--build", str(tmp_path / "b")], cwd=proj,
                       capture_output=True, text=True,
                       env={"PATH": "/usr/bin:/bin", "GIT_CEILING_DIRECTORIES": str(tmp_path)})
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert "release state" in p.stderr


def test_table_fits_120_columns_with_all_corners(tmp_path, run):
    names = ["tt", "ss_hot_low", "ff_cold_high", "sf", "fs", "hh", "ll"]
    write(tmp_path, {k: v * 1.23456 for k, v in GOOD.items()}, corners=names)
    res = run(tmp_path, corners=names)
    assert max(len(line) for line in res.table.splitlines()) <= 120
    for c in names:
        assert c in res.table


def test_noise_row_holds_the_brief_figure(tmp_path, run):
    """noise is held at the brief's 20 nV/rtHz: 27 nV/rtHz (the design's figure) misses."""
    write(tmp_path, {**GOOD, "noise": 20.0})
    res = run(tmp_path)
    line = next(ln for ln in res.table.splitlines() if ln.startswith("noise "))
    assert re.search(r"<= 20\s+nV/rtHz\s+<= 20 nV/rtHz\s", line), line
    assert line.endswith("pass")
    write(tmp_path, {**GOOD, "noise": 27.0})
    res = run(tmp_path)
    assert unmet_ids(res) == ["noise"]
    assert res.unmet[0].reasons[0] == "tt/s 27 vs <= 20"


# ------------------------------------------------------------------------ malformed specs
@pytest.mark.parametrize("case, words", [
    ("missing_limit.yaml", ["row 'gain'", "no limit", "min and/or max"]),
    ("bad_status.yaml", ["row 'gain'", "'must'", "binding or stretch"]),
    ("limit_not_brief.yaml", ["row 'idd'", "differs from the brief", "never changes"]),
    ("revised_limit.yaml", ["row 'noise'", "`revised`", "a limit never changes"]),
    ("missing_brief_row.yaml", ["'dc_gain'", "missing", "restore it"]),
    ("unknown_key.yaml", ["row 'idd'", "unknown key 'maximum'", "allowed keys"]),
    ("project_claims_brief_row.yaml", ["row 'gm'", "row of the brief's table",
                                       "cannot be origin: project"]),
    ("record_with_limit.yaml", ["record #1", "exactly these keys", "has no limit"]),
    ("record_reuses_row_id.yaml", ["record #1", "'idd'", "already a row"]),
])
def test_malformed_spec_gives_clear_error(case, words):
    with pytest.raises(spec.SpecError) as e:
        spec.load(CASES / case)
    msg = str(e.value)
    assert msg.startswith(str(CASES / case))
    for w in words:
        assert w in msg


def test_project_row_may_not_take_a_brief_id(tmp_path):
    doc = yaml.safe_load(SPEC.read_text())
    pm = next(r for r in doc["parameters"] if r["id"] == "loop_pm")
    for rid in spec.BRIEF_ROWS["gmc_int"]:
        d = yaml.safe_load(SPEC.read_text())
        d["parameters"] = [r for r in d["parameters"] if r["id"] not in (rid, "loop_pm")]
        d["parameters"].append({**pm, "id": rid})
        p = tmp_path / f"{rid}.yaml"
        p.write_text(yaml.safe_dump(d))
        with pytest.raises(spec.SpecError, match="cannot be origin: project"):
            spec.load(p)


def _eased(tmp_path, rid, side, value):
    doc = yaml.safe_load(SPEC.read_text())
    row = next(r for r in doc["parameters"] if r["id"] == rid)
    row[side] = value
    p = tmp_path / f"{rid}_{side}.yaml"
    p.write_text(yaml.safe_dump(doc))
    return p


@pytest.mark.parametrize("rid, side", [(r.id, side) for r in spec.load(SPEC).rows
                                       if r.origin == "brief" for side in ("min", "max")
                                       if getattr(r, side) is not None])
def test_any_limit_off_the_brief_is_refused(tmp_path, rid, side):
    """Each bound of each brief row, moved by 1e-6 (relative) either way, is refused: the
    limit is the brief's figure, exactly; the figure itself loads."""
    lim = getattr(rows()[rid], side)
    assert spec.load(_eased(tmp_path, rid, side, lim)).rows
    eps = 1e-6 * max(abs(lim), 1.0)
    for v in (lim - eps, lim + eps):
        with pytest.raises(spec.SpecError, match="differs from the brief"):
            spec.load(_eased(tmp_path, rid, side, v))


# ------------------------------------------------------------------------ spec against the brief
BRIEF = FIXTURES / "BRIEF.md"
# the words of a brief bullet that name its row, and the row's id in spec.yaml
BRIEF_WORDS = {"transconductance": "gm", "DC gain": "dc_gain", "HD3": "hd3",
               "input noise": "noise", "supply current": "idd", "offset sigma": "offset_sigma",
               "pad capacitance": "pad_cap", "mux on-resistance": "mux_ron",
               "-0.1 dB bandwidth": "bw_01db"}
FIGURE = re.compile(r"\d+(?:\.\d+)?\s*uA/V\s*\+-\s*\d+(?:\.\d+)?\s*%"
                    r"|(?:>=|<=)\s*[-+]?\d+(?:\.\d+)?\s*[A-Za-z][A-Za-z/]*")


def brief_rows():
    """{row id: (status, figure, bullet)} from the brief's "Binding rows" and "Stretch rows"
    bullet lists."""
    out = {}
    lines = BRIEF.read_text().splitlines()
    for i, line in enumerate(lines):
        status = ("binding" if line.startswith("Binding rows") else
                  "stretch" if line.startswith("Stretch rows") else None)
        if not status:
            continue
        for item in lines[i + 1:]:
            if not item.strip():
                if out and any(s == status for s, *_ in out.values()):
                    break
                continue
            if not item.startswith("- "):
                break
            names = [rid for w, rid in BRIEF_WORDS.items() if w in item]
            assert len(names) == 1, f"brief bullet names {names}: {item!r}"
            figs = FIGURE.findall(item)
            assert len(figs) == 1, f"brief bullet has figures {figs}: {item!r}"
            assert names[0] not in out, item
            out[names[0]] = (status, " ".join(figs[0].split()), item)
    return out


def test_brief_rows_parsed():
    b = brief_rows()
    assert {k: v[:2] for k, v in b.items()} == {
        "gm": ("binding", "852 uA/V +-5%"), "dc_gain": ("binding", ">= 60 dB"),
        "hd3": ("binding", "<= -70 dBc"), "noise": ("binding", "<= 20 nV/rtHz"),
        "idd": ("binding", "<= 5 mA"), "offset_sigma": ("binding", "<= 2 mV"),
        "pad_cap": ("stretch", "<= 1 pF"), "mux_ron": ("stretch", "<= 200 ohm"),
        "bw_01db": ("stretch", ">= 10 MHz")}


def test_invariant_row_carries_the_briefs_figure():
    """The brief's invariant ("Their outputs agree within 2% of full scale, at typical and two
    extreme corners") is the row cosim_32clk at that figure."""
    text = " ".join(BRIEF.read_text().split())
    m = re.search(r"Their outputs agree within (\d+(?:\.\d+)?)% of full scale", text)
    assert m, "the brief's invariant sentence is not found"
    row = rows()["cosim_32clk"]
    assert row.max == float(m.group(1)) and row.min is None
    assert spec._brief_limit(row.brief) == (None, float(m.group(1)), None)


def test_spec_rows_carry_the_briefs_figures():
    """Each brief row is a spec row of origin brief, with the brief's status, unit and figure
    (its `brief` text, read by kiln.spec as the same bounds); the checker's BRIEF_ROWS holds
    it, so it cannot be dropped; its limit is the brief's figure."""
    by = rows()
    for rid, (status, fig, item) in brief_rows().items():
        assert rid in by, f"brief row missing from spec.yaml: {item!r}"
        row = by[rid]
        assert rid in spec.BRIEF_ROWS["gmc_int"] and row.origin == "brief"
        assert row.status == status, (rid, row.status, item)
        assert fig in " ".join(row.brief.split()), (rid, row.brief, fig)
        assert spec._brief_limit(row.brief) == spec._brief_limit(fig)
        assert re.search(r"[A-Za-z][A-Za-z/]*", fig).group(0) == row.unit, (rid, row.unit, fig)
        lo, hi, _ = spec._brief_limit(fig)
        for got, want in ((row.min, lo), (row.max, hi)):
            assert (got is None) == (want is None), rid
            assert want is None or got == pytest.approx(want, rel=1e-12), rid
    # the spec's other rows are sign-off rows (max 0) or rows the project added
    extra = set(by) - set(brief_rows())
    assert {r for r in extra if by[r].origin == "brief"} == {"drc_magic", "drc_klayout", "lvs",
                                                             "cosim_32clk"}
    assert {r for r in extra if by[r].origin == "project"} == {"loop_pm"}


def test_figures_of_record_printed_without_verdict(tmp_path, run):
    """The spec's ``record:`` figures appear after the unmet list, schematic/extracted per
    corner, and never enter it."""
    sp = spec.load(SPEC)
    assert [r.id for r in sp.record][:2] == ["code", "offset_mv"]
    d = tmp_path / "gmc_int" / "measure"
    for v in ("schematic", "extracted"):
        (d / v).mkdir(parents=True)
        for c in ("tt",):
            (d / v / f"{c}.json").write_text(json.dumps({"code": 14 if v == "schematic" else 16}))
    res = run(tmp_path / "gmc_int", corners="tt")
    tail = res.table.split("FIGURES OF RECORD")[1]
    assert "code" in tail and "14/16" in tail
    assert all(r.row.id != "code" for r in res.unmet)
