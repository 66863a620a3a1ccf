"""The integrator's floorplan (kiln.floorplan, blocks/gmc_int/layout.py): one vertical axis of
symmetry, the two signal halves mirrored about it, and bad plans refused with a clear error.

Geometric checks on the assembled layout (no extraction): the extracted R and C of the matched
net pairs are compared in tests/test_pairs.py.
"""
import pytest

import klayout.db as db  # noqa: E402  (a requirement: missing, the session fails, never skips)


def _mirror(b):
    return db.DBox(-b.right, b.bottom, -b.left, b.top)


def _key(boxes):
    return sorted(tuple(round(v, 3) for v in (b.left, b.bottom, b.right, b.top)) for b in boxes)


@pytest.fixture(scope="module")
def asm(pdk):
    from blocks.gmc_int import layout as lay
    ly = db.Layout()
    ly.dbu = 0.001
    a = lay.cell(ly)
    a.layout = ly          # the Assembly's cell lives as long as its layout
    return a


def test_halves_are_placed_as_mirror_images(asm):
    """Every B device sits where its A device sits, reflected about x = 0 (to the nm)."""
    from blocks.gmc_int import layout as lay
    where = {inst.name: (inst, t) for inst, t in asm.placed}
    pairs = [(a, lay.mirror_name(a)) for _, aa in lay.PLAN for a in aa]
    assert len(pairs) >= 25
    for a, b in pairs:
        ia, ta = where[a]
        ib, tb = where[b]
        box_a = ia.macro.bbox.transformed(ta)
        box_b = ib.macro.bbox.transformed(tb)
        assert _key([box_a]) == _key([_mirror(box_b)]), (a, b)
        assert tb.is_mirror() and not ta.is_mirror(), (a, b)


# nets whose every device is in a mirrored half (no device on the axis): their wires must be
# exact mirror images; the nets through the axis devices (the input pair, the trim switches,
# the CMFB's shared mirror) differ by at most a column pitch or two, which tests/test_pairs.py
# bounds electrically
PURE = [("fa", "fb"), ("ka", "kb"), ("ya", "yb"), ("yza", "yzb"), ("e2a", "e1a"),
        ("e2b", "e1b"), ("ct2", "ct1")]


@pytest.mark.parametrize("a,b", PURE)
def test_half_nets_are_wired_as_mirror_images(asm, a, b):
    for what in ("tracks", "trunks"):
        d = getattr(asm, what)
        assert _key(d.get(a, [])) == _key([_mirror(x) for x in d.get(b, [])]), (what, a, b)


@pytest.mark.item("check.source_tracks")
def test_source_nodes_trunks_mirror(asm, record_property):
    """sa and sb (the degeneration's ends) run on trunks that are mirror images (to the nm),
    and their tracks differ in length by less than 2 % (the unmet list's item check.source_tracks).
    The mirror is exact or not, so a trunk on the wrong side or at the wrong height fails it;
    the 2 % bound on the tracks' total length catches a factor of 2 on either net and holds
    whichever of the two is the longer (the difference over the larger). Measured on the
    floorplan with matched track lengths for (sa, sb) (2026-12): the tracks are equally long
    (572.82 um each, 0.00 %), but the trunks are not mirror images: each net has one trunk
    on either side of the axis (x -79.56 .. -77.56 and 75.16 .. 77.16 um for sa, the mirror
    of sb's in x), and each trunk spans its own net's tracks, which lie in different lanes:
    y 74.55 .. 211.01 um for sa against 76.95 .. 208.61 um for sb. With the source resistor
    rows (branch layout15): tracks 606.10 um each (0.00 %), trunks x -84.10 .. -81.10 and
    84.50 .. 87.50 um for sa (sb's mirrored in x), y 93.48 .. 308.52 um for sa against
    90.08 .. 305.12 um for sb: as long as each other, one lane pitch apart. A case failing here is
    a LISTED MISS (data/brief_items.yaml holds check.source_tracks as listed): the test
    FAILS, without failing the session alone (tests/conftest.py), and is recorded in
    build/items/check.source_tracks.json with the figures; it is not a passing check."""
    ta, tb = _key(asm.trunks["sa"]), _key(asm.trunks["sb"])
    tb_m = _key([_mirror(x) for x in asm.trunks["sb"]])
    la = sum(b.width() for b in asm.tracks["sa"])
    lb = sum(b.width() for b in asm.tracks["sb"])
    diff = abs(la - lb) / max(la, lb)
    fmt = lambda k: ", ".join(f"x {x0:.2f}..{x1:.2f} y {y0:.2f}..{y1:.2f}" for x0, y0, x1, y1 in k)
    record_property("figure", f"trunks {'' if ta == tb_m else 'not '}mirror images (sa: {fmt(ta)}; "
                    f"sb: {fmt(tb)} um); tracks sa {la:.2f} um, sb {lb:.2f} um ({diff:.2%}, "
                    f"bound 2 %)")
    print(f"trunks sa {ta}, sb {tb}; tracks sa {la:.2f} um, sb {lb:.2f} um ({diff:.2%})")
    assert ta == tb_m, ("trunks of sa and sb are not mirror images", ta, tb)
    assert diff < 0.02, (la, lb)


def test_input_pair_is_two_mirrored_halves_on_the_axis(asm):
    """The common-centroid input pair: two halves (A B | B A), the right one the left one
    reflected about the axis, each with its own deep n-well; sa's and sb's wiring then each
    mirror themselves (their resistances are held in tests/test_pairs.py)."""
    halves = [(inst, t) for inst, t in asm.placed if inst.name == "M1"]
    assert len(halves) == 2
    (ia, ta), (ib, tb) = sorted(halves, key=lambda h: h[0].macro.bbox.transformed(h[1]).left)
    assert not ta.is_mirror() and tb.is_mirror()
    assert _key([ia.macro.bbox.transformed(ta)]) == _key([_mirror(ib.macro.bbox.transformed(tb))])
    assert ia.macro.params["dummies"] >= 1


def test_ports_are_pins_on_met4(asm):
    from kiln import rules
    ly = asm.cell.layout()
    li = ly.find_layer(*rules.label("met4"))
    names = {s.text_string for s in asm.cell.shapes(li).each() if s.is_text()}
    from blocks.gmc_int import layout as lay
    from kiln.netlist import subckt
    ports, _ = subckt(lay.SCHEMATIC, lay.TOP)
    assert names == set(ports)


def _small(ly):
    from kiln import devices
    from kiln.layout import Inst
    m = lambda: devices.nfet(ly, w=2, l=0.5, nf=2)
    return Inst, m


def test_rows_of_unequal_halves_are_refused(pdk):
    from kiln import floorplan
    ly = db.Layout()
    ly.dbu = 0.001
    Inst, m = _small(ly)
    a = Inst("NA", m(), {"d": "x", "g": "y", "s": "vss", "b": "vss"})
    with pytest.raises(floorplan.FloorplanError, match="differ in length"):
        floorplan.assemble(ly, "t", [floorplan.Row(a=[a], b=[])], ["x", "y", "vss"])


def test_mirror_of_another_geometry_is_refused(pdk):
    from kiln import devices, floorplan
    ly = db.Layout()
    ly.dbu = 0.001
    Inst, m = _small(ly)
    a = Inst("NA", m(), {"d": "x", "g": "y", "s": "vss", "b": "vss"})
    b = Inst("NB", devices.nfet(ly, w=2, l=0.5, nf=4), {"d": "z", "g": "y", "s": "vss", "b": "vss"})
    with pytest.raises(floorplan.FloorplanError, match="not drawn alike"):
        floorplan.assemble(ly, "t", [floorplan.Row(a=[a], b=[b])], ["x", "y", "z", "vss"])


def test_net_mirrored_two_ways_is_refused(pdk):
    from kiln import floorplan
    ly = db.Layout()
    ly.dbu = 0.001
    Inst, m = _small(ly)
    rows = [floorplan.Row(a=[Inst("NA", m(), {"d": "x", "g": "y", "s": "vss", "b": "vss"}),
                             Inst("N2A", m(), {"d": "x", "g": "y", "s": "vss", "b": "vss"})],
                          b=[Inst("NB", m(), {"d": "xb", "g": "y", "s": "vss", "b": "vss"}),
                             Inst("N2B", m(), {"d": "xc", "g": "y", "s": "vss", "b": "vss"})])]
    with pytest.raises(floorplan.FloorplanError, match="mirrors both"):
        floorplan.assemble(ly, "t", rows, ["x", "y", "vss"])


UNIT = r"R[TNVPF][AB]\d"


@pytest.mark.parametrize("kind", list("TNVPF"))
def test_source_resistor_rows_are_common_centroid(asm, kind):
    """Each bias source's resistor units (RTA1.., RTB1.. for the tail; N fixed sinks, V CMFB
    sinks, P follower feeds, F fold tops) are one row on the axis: the A units' centroid and
    the B units' on x = 0 (to the nm), every unit's mirror image a unit of the same half
    (A B B A ...), the right one drawn reflected, and a dummy unit at each end of the row."""
    import re
    where = {inst.name: t * inst.macro.bbox for inst, t in asm.placed}
    units = {n: b for n, b in where.items() if re.fullmatch(f"R{kind}[AB]\\d", n)}
    dummies = {n: where[n] for n in (f"RD{kind}L", f"RD{kind}R")}
    assert len(units) >= 4
    for half in "AB":
        xs = [b.center().x for n, b in units.items() if n[2] == half]
        assert abs(sum(xs) / len(xs)) < 1e-3, (kind, half, xs)
    ys = {round(b.bottom, 3) for b in list(units.values()) + list(dummies.values())}
    assert len(ys) == 1, ("units and dummies not in one row", kind, ys)
    mirrored = {inst.name: t.is_mirror() for inst, t in asm.placed}
    for n, b in units.items():
        img = [m for m, c in units.items() if _key([c]) == _key([_mirror(b)])]
        assert len(img) == 1 and img[0][2] == n[2], (n, img)
        assert mirrored[n] == (b.center().x > 0), n
    left = min(list(units.values()) + list(dummies.values()), key=lambda b: b.left)
    right = max(list(units.values()) + list(dummies.values()), key=lambda b: b.right)
    assert left == dummies[f"RD{kind}L"] and right == dummies[f"RD{kind}R"]
    assert _key([dummies[f"RD{kind}L"]]) == _key([_mirror(dummies[f"RD{kind}R"])])


def test_inputs_enter_as_mirror_images_between_the_rails(asm):
    """inp's pin trunk is inn's reflected in x (each over the middle of its own half of the pair);
    their tracks are equally long and lie, 1 um further apart than the rule, between the vdd
    and vss tracks of their channel."""
    tp, tn = asm.trunks["inp"], asm.trunks["inn"]
    assert len(tp) == len(tn) == 1
    (a,), (b,) = tp, tn                  # each on its own track's lane: x mirrored
    assert a.center().x < 0 and (round(a.left, 3), round(a.right, 3)) == \
        (round(-b.right, 3), round(-b.left, 3)), (a, b)
    (p,), (n,) = asm.tracks["inp"], asm.tracks["inn"]
    assert abs(p.width() - n.width()) < 1e-6
    lo, hi = sorted((p, n), key=lambda b: b.bottom)
    rails = [b for r in ("vdd", "vss") for b in asm.tracks[r]
             if b.top <= lo.bottom and lo.bottom - b.top < 2.5 or
             b.bottom >= hi.top and b.bottom - hi.top < 2.5]
    assert sorted(r for r in ("vdd", "vss") for b in asm.tracks[r] if b in rails) == ["vdd", "vss"]
    assert hi.bottom - lo.top >= 2.0 - 1e-6                     # 1 um more each side


def test_matched_lanes_alternate_across_a_gap(asm):
    """sa and sb cross the gap between the degeneration row and the pair row (the pair's
    sources in the channel under the pair, the units' ends in the one over the degeneration
    row): the net nearer the pair row in the upper channel is the farther one from the
    degeneration row in the lower channel, so both paths have one near and one far lane."""
    from blocks.gmc_int import layout as lay
    row = {inst.name: t * inst.macro.bbox for inst, t in asm.placed}
    deg_top = max(row[n].top for n in ("RA1", "RB1", "M2A"))
    pair_bottom = min(b.bottom for inst, t in asm.placed if inst.name == "M1"
                      for b in [t * inst.macro.bbox])
    gap = lambda net: sorted(b.center().y for b in asm.tracks[net]
                             if deg_top < b.center().y < pair_bottom)
    sa, sb = gap("sa"), gap("sb")
    assert len(sa) == len(sb) == 2
    assert sa[1] - sb[1] == pytest.approx(sa[0] - sb[0], abs=1e-3), (sa, sb)
    assert lay.MATCH and ("sa", "sb") in lay.MATCH


def test_axis_split_puts_the_split_on_the_axis(pdk):
    from kiln import floorplan
    ly = db.Layout()
    ly.dbu = 0.001
    Inst, m = _small(ly)
    mk = lambda n: Inst(n, m(), {"d": "x", "g": "y", "s": "vss", "b": "vss"})
    mid = [mk("N1"), mk("N2"), mk("N3")]
    asm = floorplan.assemble(ly, "t", [floorplan.Row(mid=mid, split=2)], ["x", "y", "vss"])
    box = {i.name: t * i.macro.bbox for i, t in asm.placed}
    from kiln.layout import _eff
    eff = {i.name: t * _eff(i.macro) for i, t in asm.placed}
    assert eff["N2"].right == pytest.approx(-0.5, abs=1e-3)      # gap / 2 each side
    assert eff["N3"].left == pytest.approx(0.5, abs=1e-3)
    assert box["N1"].right < box["N2"].left
    for bad in (0, 3):
        with pytest.raises(floorplan.FloorplanError, match="axis split"):
            floorplan.assemble(ly, f"t{bad}", [floorplan.Row(mid=mid, split=bad)],
                               ["x", "y", "vss"])
