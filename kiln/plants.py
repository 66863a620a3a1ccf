"""Planted faults: copies of a finished layout with one deliberate fault, made by code.

Each function reads ``gds`` (top cell ``top``), writes the faulty copy to ``out`` and returns a
short description of what it planted. The sign-off checks must catch every plant (tests/
test_plants.py): a spacing cut must fail DRC, a shorted device must fail LVS and the spec, an
opened net must fail LVS. (A mis-sized device is drawn by the block's own generator with
``resize``; LVS must report it.)

Each plant touches nothing but its target: a short joins exactly the two pads it names, an
open removes only the cuts on one stub.
"""
from pathlib import Path

import klayout.db as db

from . import rules


def _load(gds, top):
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds} has no cell {top}")
    return ly, cell


def _save(ly, cell, out):
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.select_cell(cell.cell_index())
    ly.write(str(out), opts)


def spacing_cut(gds, top, out, layer="met1", rule="m1.2"):
    """Add a ``layer`` square at half the ``rule`` spacing beside an existing shape, in free
    space: the copy must fail DRC on that rule."""
    ly, cell = _load(gds, top)
    li = ly.layer(*rules.layer(layer))
    space = rules.rule(rule)
    reg = db.Region(cell.begin_shapes_rec(li)).merged()
    gap = round(space / 2, 3)
    size = 0.5
    dbu = ly.dbu
    for poly in reg.each():
        b = poly.bbox().to_dtype(dbu)
        cand = db.DBox(b.right + gap, b.bottom, b.right + gap + size, b.bottom + size)
        probe = db.Region(cand.enlarged(space * 2, space * 2).to_itype(dbu))
        if (probe & reg).area() == (db.Region(b.to_itype(dbu)) & probe).area():
            cell.shapes(li).insert(cand)
            _save(ly, cell, out)
            return f"{layer} square {size} um at {gap} um from the shape at ({b.right:.3f}, {b.bottom:.3f})"
    raise RuntimeError(f"no free place beside a {layer} shape in {gds}")


def short_pads(gds, top, out, a, b):
    """Short a resistor in the layout: one met1 rectangle over the hull of its two met1 end
    pads ``a`` and ``b`` ([l, b, r, t] um, e.g. the "<inst>.r0.pad" entries of the block's
    landings). Between the pads lies only the resistor body (poly, no met1), so the plant joins
    those two nets and nothing else."""
    ly, cell = _load(gds, top)
    pa, pb = db.DBox(*a), db.DBox(*b)
    box = pa + pb
    cell.shapes(ly.layer(*rules.layer("met1"))).insert(box)
    _save(ly, cell, out)
    return f"met1 {box.width():.2f} x {box.height():.2f} um over the body from pad to pad at ({box.center().x:.2f}, {box.center().y:.2f})"


def open_via(gds, top, out, landing, side="top", reach=20.0):
    """Open the net at a terminal: delete the via2 cuts where the stub leaving the met2
    ``landing`` ([l, b, r, t] um) on its ``side`` ("top": upward) meets its track: the nearest
    row of cuts within ``reach`` um on the landing's vertical line, and no other. Returns what
    was removed."""
    ly, cell = _load(gds, top)
    li = ly.layer(*rules.layer("via2"))
    lb = db.DBox(*landing)
    up = side == "top"
    probe = (db.DBox(lb.left, lb.bottom, lb.right, lb.top + reach) if up else
             db.DBox(lb.left, lb.bottom - reach, lb.right, lb.top))
    cand = [s for s in cell.shapes(li).each() if probe.contains(s.dbbox().center())]
    if not cand:
        raise RuntimeError(f"no via2 within {reach} um of the landing {landing} in {gds}")
    dist = lambda s: abs(s.dbbox().center().y - (lb.bottom if up else lb.top))
    near = min(dist(s) for s in cand)
    gone = [s for s in cand if dist(s) <= near + 2.5]   # one crossing (tracks <= 2 um): its cuts
    where = [f"({s.dbbox().center().x:.2f}, {s.dbbox().center().y:.2f})" for s in gone]
    for s in gone:
        cell.shapes(li).erase(s)
    _save(ly, cell, out)
    return f"{len(gone)} via2 removed at {', '.join(where)}"
