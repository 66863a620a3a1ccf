"""Read-back of the bench decks and of the signed-off netlists. No simulation.

Decks: every deck of every CI corner of tests/fixtures/corners.yaml, in both views, as the
bench wrote it under build/gmc_int/sim/<view>/<deck>_<corner>/deck.spice (decks tune, meas,
hd3 and loop in both views, swing on the schematic only) and the offset Monte Carlo decks
mc_<i>; a deck that is not there (no `make` yet, or a stale build from an older bench) is
generated into a temporary folder by the bench's own *_deck functions, so the check always
covers the bench as it stands. Each deck must load exactly one model section, the corner's
(`.lib ... <section>` of the kit's combined library), set exactly one `.temp`, the corner's,
and give the supply parameter `vdd=` the corner's vdd_v, and drive the supply from it; the
Monte Carlo decks load the corner file's monte_carlo lib (tt_mm) at the conditions of the
corner the offset row is reported under (spec.yaml: offset_sigma, corners [tt]). Their seed
lists (`setseed` per seed of a `foreach` list) are the fixed seeds first_seed .. first_seed +
ci_runs - 1 (1..40) dealt round-robin over bench.yaml's mc workers (seeds[i::workers]): no
seed twice, none missing. All comparisons are exact (temperatures and voltages as floats).

Netlists: every blocks/*/*.spice is a signed-off netlist: kiln.netlist.subckt reads each of
its subcircuits (it raises on any line that is not an X line of a kit device), and every
`m=N` on an X line comes with `mult=N` (TOOLS.md: `m=N` alone gives all N units one shared
mismatch draw at one unit's sigma).
"""
import re
from pathlib import Path

import pytest

from blocks.gmc_int import bench
from kiln import BUILD, ROOT, corners, flow, load_yaml, spec
from kiln.netlist import NetlistError, subckt

BLOCK = "gmc_int"
CI = corners.pick()
TABLE, MC = corners.load()
DECKS = {"schematic": ("tune", "meas", "hd3", "swing", "loop", "cosim"),
         "extracted": ("tune", "meas", "hd3", "loop", "cosim")}
COSIM_CORNERS = next(r for r in spec.load(ROOT / "blocks" / BLOCK / "spec.yaml").rows
                     if r.id == "cosim_32clk").corners
BENCH_YAML = ROOT / "blocks" / BLOCK / "bench.yaml"


def mc_corner():
    row = next(r for r in spec.load(ROOT / "blocks" / BLOCK / "spec.yaml").rows
               if r.id == "offset_sigma")
    assert row.corners and len(row.corners) == 1, row.corners
    return TABLE[row.corners[0]]


def seed_plan():
    """The seeds each mc worker must run, from the corner file and bench.yaml alone."""
    n = int(MC.get("ci_runs", MC.get("runs")))
    first = int(MC.get("first_seed", 1))
    seeds = list(range(first, first + n))
    k = int(load_yaml(BENCH_YAML)["mc"]["workers"])
    return seeds, [seeds[i::k] for i in range(k)]


def _runs(kind, corner):
    """The run folders of one kind of deck at one corner: the 32-clock comparison runs one a
    stimulus, at its corners only; every other kind one a corner."""
    if kind != "cosim":
        return [f"{kind}_{corner.name}"]
    from sdm import openloop
    return [f"cosim_{corner.name}_{n}" for n in openloop.NAMES] if corner.name in COSIM_CORNERS else []


def _generate(folder, view, kind, corner, cond, index=None, seeds=None, run=None):
    """The deck the bench would write, from its own deck functions (code: the middle one)."""
    dut = flow.schematic(BLOCK) if view == "schematic" else flow.extracted(BLOCK)
    code = cond["codes"] // 2
    if kind == "cosim":
        from sdm import loop, openloop
        st = {s.name: s for s in openloop.cases()}[run.rsplit("_", 1)[1]]
        text = bench.cosim_deck(corner, dut, cond, code, st, 0.0, loop.build(loop.TAUS[0]))
    elif kind == "tune":
        text = bench.tune_deck(corner, dut, cond)
    elif kind == "meas":
        text = bench.meas_deck(corner, dut, cond, code)
    elif kind == "hd3":
        text = bench.hd3_deck(corner, dut, cond, code, cond["gm_target"])
    elif kind == "swing":
        text = bench.hd3_deck(corner, dut, cond, code, 0.0, r_load=cond["swing_hd3"]["r_load_ohm"])
    elif kind == "loop":
        pd = bench.probed(dut, folder / f"loop_{corner.name}_dut.spice")
        text = bench.loop_deck(corner, pd, cond, code)
    else:
        text = bench.mc_deck(corner, MC.get("lib", "tt_mm"), dut, cond, code, seeds)
    name = run or (f"{kind}_{corner.name}" if index is None else f"mc_{index}")
    p = folder / name / "deck.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


@pytest.fixture(scope="module")
def decks(request, tmp_path_factory):
    """[(view, kind, corner, expected lib section, path, origin)] for every deck."""
    out, cond, gen = [], None, None

    def need():
        nonlocal cond, gen
        if cond is None:
            request.getfixturevalue("pdk")          # generating needs the kit's paths: nokit
            cond, gen = bench.conditions(), tmp_path_factory.mktemp("decks")
        return cond, gen

    _, plan = seed_plan()
    mcc = mc_corner()
    for view, kinds in DECKS.items():
        sim = BUILD / BLOCK / "sim" / view
        for c in CI:
            for kind in kinds:
                for run in _runs(kind, c):
                    p = sim / run / "deck.spice"
                    origin = "build"
                    if not p.is_file():
                        cnd, g = need()
                        p, origin = _generate(g / view, view, kind, c, cnd, run=run), "generated"
                    out.append((view, kind, c, c.lib, p, origin))
        mc = [sim / f"mc_{i}" / "deck.spice" for i in range(len(plan))]
        origin = "build"
        if not all(p.is_file() for p in mc):
            cnd, g = need()
            mc = [_generate(g / view, view, "mc", mcc, cnd, i, s) for i, s in enumerate(plan)]
            origin = "generated"
        out += [(view, "mc", mcc, MC.get("lib", "tt_mm"), p, origin) for p in mc]
    n = sum(1 for d in out if d[5] == "build")
    print(f"decks: {n} read from build/, {len(out) - n} generated")
    return out


def _cards(path):
    """Non-comment lines of a deck, continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    return lines


def test_decks_load_the_corners_section_temperature_and_supply(decks):
    assert {c.name for c in CI} >= {"tt", "ss_hot_low", "ff_cold_high"}
    for view, kind, c, lib, p, origin in decks:
        where = f"{p} ({origin}, {view} {kind} {c.name})"
        cards = _cards(p)
        libs = [re.fullmatch(r'\.lib\s+"?([^"\s]+)"?\s+(\S+)', s, re.I) for s in cards
                if s.lower().startswith(".lib")]
        assert len(libs) == 1 and libs[0], f"{where}: .lib cards {libs}"
        assert libs[0].group(1).endswith("libs.tech/combined/sky130.lib.spice"), where
        assert libs[0].group(2) == lib, f"{where}: section {libs[0].group(2)}, want {lib}"
        temps = [s.split()[1] for s in cards if s.lower().startswith(".temp")]
        assert len(temps) == 1 and float(temps[0]) == c.temp_c, f"{where}: .temp {temps}"
        vdd = [m.group(1) for s in cards if s.lower().startswith(".param")
               for m in re.finditer(r"(?:^|\s)vdd\s*=\s*(\S+)", s, re.I)]
        assert len(vdd) == 1 and float(vdd[0]) == c.vdd_v, f"{where}: vdd= {vdd}"
        supply = [s for s in cards if s.split()[0].lower() == "vdd"]
        assert len(supply) == 1 and supply[0].split()[1:] == ["vdd", "0", "{vdd}"], \
            f"{where}: supply source {supply}"


def test_decks_include_their_views_netlist(decks):
    for view, kind, c, lib, p, origin in decks:
        inc = [Path(s.split(None, 1)[1].strip('"')) for s in _cards(p)
               if s.lower().startswith(".include")]
        dut = [i for i in inc if i.parent.name not in ("pad", "mux") and i.suffix != ".ns"]
        assert len(dut) == 1, f"{p}: {inc}"
        if kind == "loop":
            assert dut[0].name == f"loop_{c.name}_dut.spice", p       # the probed copy
        elif view == "extracted":
            assert dut[0] == flow.extracted(BLOCK), p
        else:
            assert dut[0] == flow.schematic(BLOCK), p


def test_mc_decks_run_the_fixed_seeds_split_over_the_workers(decks):
    seeds, plan = seed_plan()
    assert seeds == list(range(1, 41))            # the brief: 40 fixed-seed runs
    for view in DECKS:
        lists = []
        for v, kind, c, lib, p, origin in decks:
            if kind != "mc" or v != view:
                continue
            text = Path(p).read_text()
            got = []
            for m in re.finditer(r"^\s*setseed\s+(\S+)", text, re.M):
                arg = m.group(1)
                if arg.startswith("$"):
                    fe = re.search(rf"^\s*foreach\s+{re.escape(arg[1:])}\s+(.*)$", text, re.M)
                    assert fe, f"{p}: setseed {arg} outside a foreach"
                    got += [int(x) for x in fe.group(1).split()]
                else:
                    got.append(int(arg))
            assert "mc_source" in text, p
            lists.append(got)
        assert lists == plan, f"{view}: {lists}"
        flat = sorted(s for lst in lists for s in lst)
        assert flat == seeds, view


# ------------------------------------------------------------------------ signed-off netlists
NETLISTS = sorted((ROOT / "blocks").glob("*/*.spice"))


def _subckts(path):
    return re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())


def _x_lines(path):
    """X lines (continuations joined) of a netlist, '$' comments dropped."""
    out = []
    for raw in Path(path).read_text().splitlines():
        s = raw.split("$")[0].rstrip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        elif s.strip()[:1].lower() == "x":
            out.append(s.strip())
    return out


def unpaired_m(path):
    """X lines of ``path`` whose m=N has no mult=N."""
    bad = []
    for line in _x_lines(path):
        p = {k.lower(): v for k, v in (t.split("=", 1) for t in line.split() if "=" in t)}
        if "m" in p and not ("mult" in p and float(p["mult"]) == float(p["m"])):
            bad.append(line)
    return bad


def test_there_are_signed_off_netlists():
    names = {p.relative_to(ROOT / "blocks").as_posix() for p in NETLISTS}
    assert {"gmc_int/gmc_int.spice", "pad/pad.spice", "mux/mux.spice"} <= names


@pytest.mark.parametrize("path", NETLISTS, ids=[p.name for p in NETLISTS])
def test_netlist_holds_only_kit_devices_and_m_with_mult(path):
    names = _subckts(path)
    assert names, f"{path}: no .subckt"
    n = 0
    for name in names:
        _, devs = subckt(path, name)          # raises on anything but X lines of kit devices
        n += len(devs)
        for d in devs:
            if "M" in d.params:
                assert d.params.get("MULT") == d.params["M"], f"{path}: X{d.name}: m without mult"
    assert n == len(_x_lines(path)), f"{path}: X lines outside its subcircuits"
    assert unpaired_m(path) == [], path


def test_checks_catch_a_bad_netlist(tmp_path):
    """The two rules above do fire: m=4 without mult=4, and an ideal element in a block."""
    good = "X1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=4 mult=4\n"
    bad_m = "X1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 m=4\n"
    bad_mult = "X1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=5\n+ nf=1 m=4 mult=2\n"
    for text, ok in ((good, True), (bad_m, False), (bad_mult, False)):
        p = tmp_path / "c.spice"
        p.write_text(f".subckt c d g s b\n{text}.ends c\n")
        assert (unpaired_m(p) == []) is ok, text
        subckt(p, "c")
    p = tmp_path / "r.spice"
    p.write_text(".subckt c a b\nR1 a b 1k\n.ends c\n")
    with pytest.raises(NetlistError, match="only kit devices"):
        subckt(p, "c")
    p.write_text(".subckt c a b\nX1 a b myres\n.ends c\n")
    with pytest.raises(NetlistError, match="unknown device 'myres'"):
        subckt(p, "c")
