"""Placement in rows and channel routing of device macros (kiln.devices) with klayout.db.

``assemble(layout, top, rows, ports)`` places each row's macros left to right and stacks the
rows bottom to top, then wires every net:

* each terminal landing (a met2 column end on a macro's top or bottom edge) continues straight
  out in met2 (a *stub*) into the routing channel on that side of its row, where the net owns
  one horizontal met3 *track* (the widest nets nearest the row, so that the nets given low
  resistance also get the shortest stubs; then by name); the stub crosses the whole track
  and via2 cuts fill the crossing (one on a narrow net, an array on a wide one);
* a net that has tracks in more than one channel, or is a port, also owns a vertical met2
  *trunk* left of all rows; each of its tracks runs left over the trunk, joined by a via2
  array filling the crossing;
* ports get a met2 pin shape and label on their trunk.

Channels belong to one side of one row, so stubs from two rows never meet. Tracks are met3,
stubs and trunks met2: a wire only touches its own net at its own vias. The wells and
keep-outs of each macro (``Macro.keepouts``) are kept apart by placing whole keep-out boxes
without overlap. Every rule value comes from kiln.rules. The top cell is flattened at the
end (Magic's hierarchical extraction would merge the isolated p-wells of deep n-well devices).

Returns an ``Assembly``: the top cell, the netlist lines of the placed devices (the layout's
own view of the circuit, to compare with the schematic) and the net -> shapes map.
"""
from dataclasses import dataclass, field

import klayout.db as db

from . import rules

GRID = 0.005


def _snap(x):
    return round(round(x / GRID) * GRID, 3)


class _Rules:
    def __init__(self):
        r = rules.rule
        self.v2 = r("via2.1a_a")           # via2 size
        self.v2_sp = r("via2.2")
        self.v2_m2 = r("via2.4")           # met2 enclosure of via2, all sides
        self.v2_m2_adj = r("via2.5")       # met2 enclosure of via2, two opposite sides
        self.v2_m3 = r("m3.4")             # met3 enclosure of via2
        self.m2_sp = r("m2.2")
        self.m3_w = r("m3.1")
        self.m3_sp = r("m3.2")


@dataclass
class Inst:
    """One macro to place: instance name, the Macro, and terminal -> net."""
    name: str
    macro: object
    nets: dict


@dataclass
class Assembly:
    cell: db.Cell
    netlist: list
    placed: list = field(default_factory=list)      # (Inst, DVector offset or DTrans)
    tracks: dict = field(default_factory=dict)      # net -> [DBox met3]
    trunks: dict = field(default_factory=dict)      # net -> DBox met2

    def landings(self):
        """{"<inst>.<terminal>": [left, bottom, right, top]} of every landing, top cell um."""
        out = {}
        for inst, off in self.placed:     # off: a DVector (kiln.layout) or DTrans (floorplan)
            for t, term in inst.macro.terminals.items():
                b = (term.landing.transformed(off) if isinstance(off, db.DTrans)
                     else term.landing.moved(off))
                out[f"{inst.name}.{t}"] = [round(v, 3) for v in (b.left, b.bottom, b.right, b.top)]
        return out


def _eff(macro):
    """The macro's bbox grown to cover its keep-outs (wells, met3 halos)."""
    b = db.DBox(macro.bbox)
    for _, k in macro.keepouts:
        b += k
    return b


def assemble(layout, top, rows, ports, widths=None, gap=1.0, row_gap=2.0, channel_margin=0.6,
             trunk_margin=3.0):
    """Place ``rows`` (bottom to top, each a list of Inst) and route every net.

    ``ports``: net names in port order (labelled on their trunks). ``widths``: net -> wire width
    (um) for tracks and trunks (supplies wider); others get the narrowest width a via2 allows.
    """
    R = _Rules()
    widths = widths or {}
    wmin = max(R.m3_w, R.v2 + 2 * R.v2_m3, R.v2 + 2 * R.v2_m2) + 0.1
    wid = lambda n: max(wmin, widths.get(n, 0.0))
    cell = layout.create_cell(top)
    m2 = layout.layer(*rules.layer("met2"))
    m3 = layout.layer(*rules.layer("met3"))
    v2 = layout.layer(*rules.layer("via2"))
    pin2 = layout.layer(*rules.pin("met2"))
    lab2 = layout.layer(*rules.label("met2"))

    # 1. x placement within each row; rows stacked later
    row_items = []
    for row in rows:
        x = 0.0
        items = []
        for inst in row:
            e = _eff(inst.macro)
            dx = _snap(x - e.left)
            items.append([inst, dx])
            x = e.right + dx + gap
        row_items.append(items)

    # 2. which nets land on which (row, side); every net needs >= 2 landings or a port
    land = {}          # (row, side) -> {net: [(x, Terminal)]}
    count = {}
    for r, items in enumerate(row_items):
        for inst, dx in items:
            for t, term in inst.macro.terminals.items():
                if t not in inst.nets:
                    raise ValueError(f"{inst.name}: terminal {t!r} has no net")
                n = inst.nets[t]
                land.setdefault((r, term.side), {}).setdefault(n, []).append((dx, term))
                count[n] = count.get(n, 0) + 1
    dangling = [n for n, k in count.items() if k < 2 and n not in ports]
    if dangling:
        raise ValueError(f"nets with a single terminal and no port: {', '.join(sorted(dangling))}")
    missing = [p for p in ports if p not in count]
    if missing:
        raise ValueError(f"ports with no terminal: {', '.join(missing)}")

    # 3. channel sizes (tracks per row side) and row stacking in y
    def pitch(n):
        return wid(n) + R.m3_sp

    y = 0.0
    prev_eff_top = None
    ys = []
    for r, items in enumerate(row_items):
        bb = db.DBox()
        eff = db.DBox()
        for inst, dx in items:
            bb += inst.macro.bbox.moved(dx, 0)
            eff += _eff(inst.macro).moved(dx, 0)
        below = sum(pitch(n) for n in land.get((r, "bottom"), {})) + channel_margin
        above = sum(pitch(n) for n in land.get((r, "top"), {})) + channel_margin
        # row offset dy: channel below clears the previous row's channel, wells clear wells
        dy = y + below - bb.bottom
        if prev_eff_top is not None:
            dy = max(dy, prev_eff_top + gap - eff.bottom)
        dy = _snap(dy)
        ys.append((dy, bb.moved(0, dy), below, above))
        y = bb.top + dy + above + row_gap
        prev_eff_top = eff.top + dy

    asm = Assembly(cell, [])
    for r, items in enumerate(row_items):
        dy = ys[r][0]
        for inst, dx in items:
            cell.insert(db.DCellInstArray(inst.macro.cell.cell_index(), db.DTrans(dx, dy)))
            asm.placed.append((inst, db.DVector(dx, dy)))
            asm.netlist += inst.macro.netlist(inst.name, **inst.nets)

    # 4. tracks and stubs
    xs_of = {}      # net -> [(track y, [(x, half width) of each stub or trunk it meets])]
    hv2 = R.v2 / 2
    inset = max(R.v2_m2, R.v2_m3)      # cut edge to the side of a stub or trunk (met2 and met3)

    def cuts(x0, x1, y0, y1):
        """via2 cuts filling the crossing [x0, x1] x [y0, y1] of a met2 wire (along y) and a
        met3 wire (along x): as many as fit, at least one at its centre. The met2 wire runs on
        past the crossing and the met3 wire overhangs it, so via2.5's long enclosure is along
        y and m3.4 holds all round."""
        p = R.v2 + R.v2_sp

        def centres(a, b):
            if b < a + 1e-9:
                return [_snap((a + b) / 2)]
            k = int((b - a) / p + 1e-9) + 1
            c0 = (a + b) / 2 - (k - 1) * p / 2
            return [_snap(c0 + i * p) for i in range(k)]

        for x in centres(x0 + inset + hv2, x1 - inset - hv2):
            for y in centres(y0 + R.v2_m2_adj + hv2, y1 - R.v2_m2_adj - hv2):
                cell.shapes(v2).insert(db.DBox(x - hv2, y - hv2, x + hv2, y + hv2))

    for (r, side), nets in sorted(land.items()):
        dy, bb, below, above = ys[r]
        edge = bb.top if side == "top" else bb.bottom
        sgn = 1 if side == "top" else -1
        off = channel_margin
        for n in sorted(nets, key=lambda n: (-wid(n), n)):      # widest nearest the row
            w = wid(n)
            ty = _snap(edge + sgn * (off + w / 2))
            off += pitch(n)
            conns = []
            for dx, term in nets[n]:
                lb = term.landing
                x = _snap(lb.center().x + dx)
                hw = lb.width() / 2
                y0 = lb.bottom + dy if side == "top" else lb.top + dy
                y1 = ty + sgn * w / 2                       # across the whole track
                cell.shapes(m2).insert(db.DBox(x - hw, min(y0, y1), x + hw, max(y0, y1)))
                cuts(x - hw, x + hw, ty - w / 2, ty + w / 2)
                conns.append((x, hw))
            xs_of.setdefault(n, []).append((ty, conns))

    # 5. trunks left of everything
    left = min(bb.left for _, bb, _, _ in ys) - trunk_margin
    trunk_nets = sorted(n for n, t in xs_of.items() if len(t) > 1 or n in ports)
    tx = left
    for n in trunk_nets:
        w = wid(n)
        tx = _snap(tx - w / 2)
        tys = [t[0] for t in xs_of[n]]
        ext = w / 2 + R.v2_m2_adj
        box = db.DBox(tx - w / 2, min(tys) - ext, tx + w / 2, max(tys) + ext)
        if box.height() < 2.0:          # room for the port pin and label
            box = db.DBox(box.left, box.bottom - 1.0, box.right, box.top + 1.0)
        cell.shapes(m2).insert(box)
        asm.trunks[n] = box
        for ty in tys:
            cuts(tx - w / 2, tx + w / 2, ty - w / 2, ty + w / 2)
        xs_of[n] = [(ty, conns + [(tx, w / 2)]) for ty, conns in xs_of[n]]
        tx = _snap(tx - w / 2 - max(R.m2_sp, R.v2_sp) - 0.16)
        if n in ports:
            pb = db.DBox(box.left, box.bottom, box.right, box.bottom + 1.0)
            cell.shapes(pin2).insert(pb)
            cell.shapes(lab2).insert(db.DText(n, db.DTrans(pb.center() - db.DPoint())))
    for n, tr in xs_of.items():
        w = wid(n)
        for ty, conns in tr:            # 0.05 um past the outermost stub or trunk
            x0 = _snap(min(x - hw for x, hw in conns) - 0.05)
            x1 = _snap(max(x + hw for x, hw in conns) + 0.05)
            b = db.DBox(x0, ty - w / 2, x1, ty + w / 2)
            cell.shapes(m3).insert(b)
            asm.tracks.setdefault(n, []).append(b)

    cell.flatten(-1, True)
    return asm
