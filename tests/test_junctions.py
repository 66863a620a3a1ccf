"""The schematic's junction geometry (kiln.netlist.mos_junctions) against the layout's.

Every transistor line of the integrator's schematic carries ad, as, pd, ps, computed from its
W and nf as the layout generator draws the fingers (source/drain strips of SD_STRIP_UM =
0.29 um, the inner ones shared). Held here:
  * the formula on small cases worked out from the strip count (nf = 1, 2, 3, 4);
  * every MOS line of blocks/gmc_int/gmc_int.spice carries exactly the formula's values for
    the rows the layout draws it in (blocks/gmc_int/layout.junction_parts: its stack parts,
    the input pair's islands; 1e-5 relative: the netlist prints 6 digits), so a resized or
    restacked device cannot keep stale ones;
  * Magic's extraction of the layout (build/gmc_int/pex/gmc_int_pex.spice, as `make` leaves
    it) gives each finger of width w a drain and a source of SD_STRIP_UM x w (an end strip) or
    half of it (a shared one), with perimeters 2 (w + SD_STRIP_UM) or half of that (a dummy
    finger, drain and source on one net, has both strips on its drain); and the
    junction area and perimeter summed over every extracted finger equal the schematic's sum
    over every transistor, within 0.5 % (measured: equal to the print precision).
A missing extraction fails (a check that cannot run fails).
"""
import pytest

from kiln import BUILD, pex
from kiln.netlist import JUNCTION_KEYS, SD_STRIP_UM, is_mos, mos_junctions, subckt

SCHEMATIC = "blocks/gmc_int/gmc_int.spice"
EXTRACTED = BUILD / "gmc_int" / "pex" / "gmc_int_pex.spice"


def test_junction_formula_small_cases():
    s = SD_STRIP_UM
    assert mos_junctions(4, 1) == pytest.approx({"AD": 4 * s, "AS": 4 * s, "PD": 2 * (4 + s),
                                                 "PS": 2 * (4 + s)})
    # nf = 2: S D S, the drain strip shared
    assert mos_junctions(8, 2) == pytest.approx({"AD": 4 * s, "AS": 8 * s, "PD": 2 * (4 + s),
                                                 "PS": 4 * (4 + s)})
    # nf = 3: S D S D, two strips each
    assert mos_junctions(9, 3) == pytest.approx({"AD": 6 * s, "AS": 6 * s, "PD": 4 * (3 + s),
                                                 "PS": 4 * (3 + s)})
    # nf = 4: S D S D S, two drains, three sources
    assert mos_junctions(8, 4) == pytest.approx({"AD": 4 * s, "AS": 6 * s, "PD": 4 * (2 + s),
                                                 "PS": 6 * (2 + s)})
    # nf = 4 in two rows of S D S: each row its own end strips
    assert mos_junctions(8, 4, 2) == pytest.approx({"AD": 4 * s, "AS": 8 * s, "PD": 4 * (2 + s),
                                                    "PS": 8 * (2 + s)})
    for bad in ((0, 1), (4, 0), (6, 3, 2)):
        with pytest.raises(ValueError):
            mos_junctions(*bad)


def test_every_schematic_transistor_carries_its_junctions():
    from blocks.gmc_int import layout
    _, devs = subckt(SCHEMATIC, "gmc_int")
    mos = [d for d in devs if is_mos(d.model)]
    assert len(mos) > 50
    assert layout.junction_parts("MFB") == layout.STACK["MFA"] > 1     # a B device as its A image
    for d in mos:
        want = mos_junctions(d.params["W"], d.params.get("NF", 1), layout.junction_parts(d.name))
        got = {k: d.params.get(k) for k in JUNCTION_KEYS}
        assert None not in got.values(), f"X{d.name}: no {[k for k, v in got.items() if v is None]}"
        assert got == pytest.approx(want, rel=1e-5), f"X{d.name}"


def _extracted_fingers():
    """Each extracted transistor finger's parameters (kiln.pex.read, upper-case keys), with
    ``same_sd``: its drain and source on one net."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run `make build/gmc_int/pex.ok` (or `make`)")
    ext = pex.read(EXTRACTED)
    out = [{**{k.upper(): v for k, v in p.items()}, "same_sd": ext.net[nodes[0]] == ext.net[nodes[2]]}
           for _name, model, nodes, p in ext.devices if is_mos(model)]
    if not out:
        pytest.fail(f"{EXTRACTED}: no transistor line read")
    return out


def test_extracted_fingers_have_the_generators_strips():
    s = SD_STRIP_UM
    bad = []
    for p in _extracted_fingers():
        w = p["W"]
        if p["same_sd"] and p["AS"] == 0 and p["PS"] == 0:
            # a dummy finger (drain, source on one net): Magic gives both strips to the drain
            ok = any(abs(p["AD"] - k * s * w) <= 1e-3 * w for k in (0.5, 1.0, 1.5, 2.0))
            if not ok:
                bad.append((w, "AD+AS", p["AD"], p["PD"]))
            continue
        for a, per in (("AD", "PD"), ("AS", "PS")):
            ok_a = any(abs(p[a] - k * s * w) <= 1e-3 * w for k in (0.5, 1.0))
            ok_p = any(abs(p[per] - k * 2 * (w + s)) <= 1e-2 for k in (0.5, 1.0))
            if not (ok_a and ok_p):
                bad.append((w, a, p[a], p[per]))
    assert not bad, f"{len(bad)} extracted fingers off the 0.29 um strips, e.g. {bad[:3]}"


def test_extracted_junction_totals_equal_the_schematics():
    ext = _extracted_fingers()
    _, devs = subckt(SCHEMATIC, "gmc_int")
    sch = [d.params for d in devs if is_mos(d.model)]
    area = (sum(p["AD"] + p["AS"] for p in sch), sum(p["AD"] + p["AS"] for p in ext))
    perim = (sum(p["PD"] + p["PS"] for p in sch), sum(p["PD"] + p["PS"] for p in ext))
    print(f"junction area schematic {area[0]:.1f}, extracted {area[1]:.1f} um^2; perimeter "
          f"{perim[0]:.1f}, {perim[1]:.1f} um")
    assert area[1] == pytest.approx(area[0], rel=5e-3)
    assert perim[1] == pytest.approx(perim[0], rel=5e-3)
