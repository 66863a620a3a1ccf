"""The specification table (blocks/gmc_int/spec.yaml) and its checker (kiln.spec)."""
import json
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kiln import ROOT, spec

SPEC = ROOT / "blocks" / "gmc_int" / "spec.yaml"
CASES = ROOT / "tests" / "cases" / "spec"
CORNERS = ["tt", "ss_hot_low", "ff_cold_high"]
GOOD = {"gm": 850.0, "dc_gain": 66.0, "hd3": -74.0, "noise": 12.0, "idd": 3.2,
        "offset_sigma": 1.1, "pad_cap": 0.7, "mux_ron": 150.0, "bw_01db": 25.0}


def write(build, values=GOOD, signoff=None, corners=CORNERS, views=("schematic", "extracted")):
    for v in views:
        d = build / "measure" / v
        d.mkdir(parents=True, exist_ok=True)
        for c in corners:
            (d / f"{c}.json").write_text(json.dumps(values))
    (build / "signoff.json").write_text(json.dumps(
        signoff if signoff is not None else {"drc_magic": 0, "drc_klayout": 0, "lvs": 0}))


def run(build, monkeypatch, released="0", spec_path=SPEC):
    monkeypatch.setenv("KILN_RELEASED", released)
    return spec.check("gmc_int", spec_path, CORNERS, build_dir=build)


def unmet_ids(res):
    return [r.row.id for r in res.unmet]


def test_spec_has_every_row_of_the_brief():
    s = spec.load(SPEC)
    ids = [r.id for r in s.rows]
    assert ids == list(spec.BRIEF_ROWS["gmc_int"])
    by = {r.id: r for r in s.rows}
    assert (by["gm"].min, by["gm"].max) == pytest.approx((809.4, 894.6))
    assert by["offset_sigma"].iterations == 40
    assert {r.id for r in s.rows if r.status == "stretch"} == {"pad_cap", "mux_ron", "bw_01db"}
    assert all(by[k].views == ["layout"] and by[k].max == 0 and by[k].status == "binding"
               for k in ("drc_magic", "drc_klayout", "lvs"))


def test_all_rows_pass(tmp_path, monkeypatch):
    write(tmp_path)
    res = run(tmp_path, monkeypatch, released="1")
    assert res.unmet == [] and res.exit_code == 0
    assert all(r.met for r in res.rows)
    assert "UNMET BINDING ROWS (0)" in res.table


def test_failing_row_is_listed_with_value(tmp_path, monkeypatch):
    write(tmp_path)
    (tmp_path / "measure/extracted/ss_hot_low.json").write_text(json.dumps({**GOOD, "hd3": -65}))
    res = run(tmp_path, monkeypatch)
    assert unmet_ids(res) == ["hd3"]
    assert "ss_hot_low/e -65 vs <= -70" in res.unmet[0].reasons[0]
    assert "-74/-65*" in res.table
    assert res.exit_code == 0          # not released yet: misses are listed, not fatal


def test_not_measured_row_is_unmet(tmp_path, monkeypatch):
    write(tmp_path, {k: v for k, v in GOOD.items() if k != "noise"},
          signoff={"drc_magic": 0, "drc_klayout": None, "lvs": 0})
    res = run(tmp_path, monkeypatch)
    assert unmet_ids(res) == ["noise", "drc_klayout"]
    assert all(r.reasons == ["not measured"] for r in res.unmet)
    unmet_part = res.table.split("UNMET BINDING ROWS")[1]
    assert "noise" in unmet_part and "not measured" in unmet_part


def test_partly_measured_row_is_unmet(tmp_path, monkeypatch):
    write(tmp_path, views=("schematic",))
    res = run(tmp_path, monkeypatch)
    assert "gm" in unmet_ids(res)
    gm = next(r for r in res.unmet if r.row.id == "gm")
    assert gm.reasons[0].startswith("not measured at tt/e")


def test_stretch_rows_never_in_unmet_list(tmp_path, monkeypatch):
    write(tmp_path, {**GOOD, "pad_cap": 3.0, "mux_ron": None, "bw_01db": 2.0})
    res = run(tmp_path, monkeypatch, released="1")
    assert res.unmet == [] and res.exit_code == 0
    stretch = {r.row.id: r for r in res.rows if r.row.status == "stretch"}
    assert not any(r.met for r in stretch.values())
    lines = res.table.split("UNMET BINDING ROWS")
    assert "pad_cap" in lines[0] and "pad_cap" not in lines[1]


def test_released_mode_fails_on_miss(tmp_path, monkeypatch):
    write(tmp_path, signoff={"drc_magic": 3, "drc_klayout": 0, "lvs": 0})
    assert run(tmp_path, monkeypatch, released="1").exit_code == 1
    assert run(tmp_path, monkeypatch, released="0").exit_code == 0


def test_cli_prints_table_writes_report_and_exits(tmp_path):
    write(tmp_path, {**GOOD, "gm": 700.0})
    cmd = [sys.executable, "-m", "kiln.spec", "gmc_int", "--corners", ",".join(CORNERS),
           "--build", str(tmp_path)]
    for rel, rc in (("0", 0), ("1", 1)):
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True,
                           env={"KILN_RELEASED": rel, "PATH": "/usr/bin:/bin"})
        assert p.returncode == rc, p.stderr
    out = p.stdout
    assert out == (tmp_path / "spec_report.txt").read_text()
    assert "852 uA/V +-5%" in out and "809.4..894.6" in out
    assert "UNMET BINDING ROWS (1)" in out and "  gm " in out.split("UNMET")[1]
    assert max(len(line) for line in out.splitlines()) <= 120


def test_table_fits_120_columns_with_all_corners(tmp_path, monkeypatch):
    monkeypatch.setenv("KILN_RELEASED", "0")
    names = ["tt", "ss_hot_low", "ff_cold_high", "sf", "fs", "hh", "ll"]
    write(tmp_path, {k: v * 1.23456 for k, v in GOOD.items()}, corners=names)
    res = spec.check("gmc_int", SPEC, names, build_dir=tmp_path)
    assert max(len(line) for line in res.table.splitlines()) <= 120
    for c in names:
        assert c in res.table


@pytest.mark.parametrize("case, words", [
    ("missing_limit.yaml", ["row 'gain'", "no limit", "min and/or max"]),
    ("bad_status.yaml", ["row 'gain'", "'must'", "binding or stretch"]),
    ("limit_not_brief.yaml", ["row 'idd'", "differs from the brief", "revised"]),
    ("revised_too_far.yaml", ["row 'dc_gain'", "beyond 6 dB", ">= 60 dB"]),
    ("missing_brief_row.yaml", ["'dc_gain'", "missing", "restore it"]),
    ("unknown_key.yaml", ["row 'idd'", "unknown key 'maximum'", "allowed keys"]),
])
def test_malformed_spec_gives_clear_error(case, words):
    with pytest.raises(spec.SpecError) as e:
        spec.load(CASES / case)
    msg = str(e.value)
    assert msg.startswith(str(CASES / case))
    for w in words:
        assert w in msg


def _revise(tmp_path, rid, limit):
    doc = yaml.safe_load(SPEC.read_text())
    row = next(r for r in doc["parameters"] if r["id"] == rid)
    row.update(limit)
    row["revised"] = {"limit": limit, "reason": "hand analysis"}
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    return p


@pytest.mark.parametrize("rid, limit, ok", [
    ("dc_gain", {"min": 54}, True),
    ("dc_gain", {"min": 53.9}, False),
    ("idd", {"max": 10}, True),
    ("idd", {"max": 10.5}, False),
    ("noise", {"max": 9}, False),
    ("gm", {"min": 766.8, "max": 937.2}, True),     # +-10 %: twice the brief's tolerance
    ("gm", {"min": 750.0, "max": 950.0}, False),
    ("lvs", {"max": 1}, False),
])
def test_revision_limited_to_factor_two(tmp_path, rid, limit, ok):
    p = _revise(tmp_path, rid, limit)
    if ok:
        row = next(r for r in spec.load(p).rows if r.id == rid)
        assert row.revised["reason"]
    else:
        with pytest.raises(spec.SpecError, match="beyond"):
            spec.load(p)


def test_revised_limit_printed_beside_brief(tmp_path, monkeypatch):
    p = _revise(tmp_path, "dc_gain", {"min": 54})
    write(tmp_path, {**GOOD, "dc_gain": 56.0})
    res = run(tmp_path, monkeypatch, spec_path=p)
    line = next(ln for ln in res.table.splitlines() if ln.startswith("dc_gain"))
    assert ">= 54" in line and ">= 60 dB" in line and line.endswith("pass")
