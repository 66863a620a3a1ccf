"""Planted faults: copies of a finished layout with one deliberate fault, made by code.

Each function reads ``gds`` (top cell ``top``), writes the faulty copy to ``out`` and returns a
short description of what it planted. The sign-off checks must catch every plant (tests/
test_plants.py): a spacing cut must fail DRC, a shorted device must fail LVS and the spec, an
opened net must fail LVS. (A mis-sized device is drawn by the block's own generator with
``resize``; LVS must report it.)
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


def strap(gds, top, out, a, b, layer="met4"):
    """Short the met2 landings ``a`` and ``b`` ([l, b, r, t] um) with a ``layer`` strap
    (via stacks down to met2 at both ends, an L-shaped wire between): a net shorted in the
    layout."""
    ly, cell = _load(gds, top)
    stack = {"met3": ["via2"], "met4": ["via2", "met3", "via3"]}[layer]
    pts = []
    for box in (a, b):
        c = db.DBox(*box).center()
        pts.append(c)
        for lname in stack:
            s = 0.2 if lname.startswith("via") else 0.5
            cell.shapes(ly.layer(*rules.layer(lname))).insert(db.DBox(c.x - s / 2, c.y - s / 2,
                                                                      c.x + s / 2, c.y + s / 2))
    w = 0.6
    m = ly.layer(*rules.layer(layer))
    (p, q) = pts
    cell.shapes(m).insert(db.DBox(p.x - w / 2, min(p.y, q.y) - w / 2, p.x + w / 2, max(p.y, q.y) + w / 2))
    cell.shapes(m).insert(db.DBox(min(p.x, q.x) - w / 2, q.y - w / 2, max(p.x, q.x) + w / 2, q.y + w / 2))
    _save(ly, cell, out)
    return f"{layer} strap from ({p.x:.2f}, {p.y:.2f}) to ({q.x:.2f}, {q.y:.2f})"


def open_via(gds, top, out, landing, reach=20.0):
    """Open the net at a terminal: delete the via2 cut(s) on the vertical line through the
    met2 ``landing`` ([l, b, r, t] um) within ``reach`` um of it, where its stub meets the
    met3 track. Returns what was removed."""
    ly, cell = _load(gds, top)
    li = ly.layer(*rules.layer("via2"))
    lb = db.DBox(*landing)
    probe = db.DBox(lb.left, lb.bottom - reach, lb.right, lb.top + reach)
    gone = [s for s in cell.shapes(li).each() if probe.contains(s.dbbox().center())]
    if not gone:
        raise RuntimeError(f"no via2 within {reach} um of the landing {landing} in {gds}")
    where = [f"({s.dbbox().center().x:.2f}, {s.dbbox().center().y:.2f})" for s in gone]
    for s in gone:
        cell.shapes(li).erase(s)
    _save(ly, cell, out)
    return f"{len(gone)} via2 removed at {', '.join(where)}"
