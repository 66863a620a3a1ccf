"""Analog floorplan of a fully differential block: rows mirrored about one vertical axis, wired
by channels and local trunks (klayout.db).

A plan is a list of rows, bottom to top. Each row holds the instances on the axis (``mid``,
left to right, centred on x = 0, or split at a given place on x = 0 (``Row.split``); one
with ``Inst.mirror`` drawn reflected, as the right half of a common-centroid device) and the
A half's instances (``a``, from the axis outward); the B half is the mirror image: instance
``b[i]`` is placed as ``a[i]`` reflected about x = 0 (its macro drawn mirrored), so the two
signal halves are geometrically one another's mirror.
Which net of B mirrors which net of A follows from the instance pairs (terminal by terminal):
``sa`` <-> ``sb``, ``fa`` <-> ``fb``, ``outn`` <-> ``outp``; a net that maps to itself (a
supply, a bias line, the degeneration centre) is an axis net.

Wiring, as a designer routes an analog block:

* every terminal landing (a met2 column end on a macro's top or bottom edge, kiln.devices)
  continues straight out in met2 (a *stub*) into the channel on that side of its row, where
  its net owns a horizontal met3 *track*; a via2 array fills the crossing. A mirrored pair of
  nets shares one lane of the channel (A's track left of the axis, B's right of it) whenever
  their tracks do not meet, so the two halves' tracks are the same length at the same height;
* a net that lands in more than one channel, or is a port, owns a vertical met4 *trunk* placed
  where its landings are (at their median x, moved only as far as needed to clear other trunks
  and the MiM capacitors' met4), joined to each of its tracks by a via3 array. An A net's trunk
  stays left of the axis and its B partner's is the mirror image. Nothing is routed around the
  block: a trunk runs straight across the rows between its channels;
* the supplies own wide tracks in every channel they land in and wide trunks at both outer
  edges of the block (and, where the plan asks, a short one on the axis in the channel at
  the pin's end, carrying the pin: the current then enters between the two halves and
  reaches both alike), so the rails are a mesh whose resistance the extraction sees;
* ports get a met4 pin shape and label on their trunk, at the end the plan names (a supply's
  pin where most of its current is drawn) or else nearer most of the net's landings.

Nets named in ``match`` (a common-centroid device's outer and inner nets) get tracks of equal
length in every channel they share. Wire widths come from ``widths`` (net -> um): tracks and trunks that wide, via arrays filling
every crossing. Every rule value comes from kiln.rules. The top cell is flattened at the end
(Magic's hierarchical extraction would merge the isolated p-wells of deep n-well devices).

Returns a kiln.layout.Assembly: the top cell, the netlist lines of the placed devices (the
layout's own view of the circuit, to compare with the schematic), placements, tracks, trunks.
"""
import statistics
from dataclasses import dataclass, field

import klayout.db as db

from . import rules
from .layout import Assembly, _eff, _snap


class FloorplanError(ValueError):
    pass


@dataclass
class Row:
    """One row of the plan: ``mid`` on the axis (left to right), ``a`` the A half from the axis
    outward, ``b`` their mirror images (same order, same macro geometry). ``split``: where
    the axis falls in ``mid`` (``mid[:split]`` left of it, ``mid[split:]`` right of it, one
    ``gap`` apart across x = 0); None centres ``mid`` as a whole. A common-centroid row with
    devices of unequal width at its ends (a reference beside its mirror's units) then keeps
    its centre on the axis."""
    mid: list = field(default_factory=list)
    a: list = field(default_factory=list)
    b: list = field(default_factory=list)
    split: int = None


class _R:
    def __init__(self):
        r = rules.rule
        self.v2, self.v2_sp, self.v2_m2, self.v2_m2_adj, self.v2_m3 = (
            r("via2.1a_a"), r("via2.2"), r("via2.4"), r("via2.5"), r("m3.4"))
        self.v3, self.v3_sp, self.v3_m3, self.v3_m3_adj, self.v3_m4 = (
            r("via3.1_a"), r("via3.2"), r("via3.4"), r("via3.5"), r("m4.3"))
        # wide-metal spacings (m3.3cd, m4.5ab) everywhere: a rail next to a narrow wire
        self.m3_sp = max(r("m3.2"), r("m3.3cd"))
        self.m4_sp = max(r("m4.2"), r("m4.5ab"))
        self.m3_w, self.m4_w = r("m3.1"), r("m4.1")


def _mirror_nets(rows):
    """{net: partner} from the instance pairs of every row; raises on a net mirrored two ways."""
    m = {}
    for row in rows:
        if len(row.a) != len(row.b):
            raise FloorplanError(f"row {[i.name for i in row.a]}: a and b differ in length")
        for ia, ib in zip(row.a, row.b):
            ba, bb = ia.macro.bbox, ib.macro.bbox
            if abs(ba.width() - bb.width()) > 1e-6 or abs(ba.height() - bb.height()) > 1e-6:
                raise FloorplanError(f"{ia.name} and {ib.name} are not drawn alike: mirrored "
                                     "instances need the same macro geometry")
            for t, na in ia.nets.items():
                nb = ib.nets[t]
                for x, y in ((na, nb), (nb, na)):
                    if m.setdefault(x, y) != y:
                        raise FloorplanError(f"net {x} mirrors both {m[x]} and {y} "
                                             f"({ia.name}/{ib.name}.{t})")
    return m


def _has_met4(macro):
    li = macro.layout.find_layer(*rules.layer("met4"))
    return li is not None and not macro.cell.bbox_per_layer(li).empty()


def assemble(layout, top, rows, ports, widths=None, supplies=("vdd", "vss"), gap=1.0,
             row_gap=2.0, channel_margin=0.6, axis_gap=2.0, edge_margin=3.0,
             supply_trunk_w=6.0, pins=None, axis=(), match=(), shield=(), space=None):
    """Place ``rows`` (bottom to top, each a Row) mirrored about x = 0 and wire every net.

    ``ports``: net names (pins on their trunks). ``widths``: net -> wire width (um) of its tracks
    and trunks; others get the narrowest width a via2 and a via3 allow. ``supplies``: nets given
    trunks at both outer edges (``supply_trunk_w`` wide) and a track wherever they land.
    ``pins``: net -> "top"/"bottom", the end of its trunk that carries its pin (a supply's
    pin where most of its current is drawn); or "left"/"right": the net's trunk over the
    middle of its landings and its ``match`` partner's on that side of the axis instead of
    at their median, its pin at the end nearer most of its landings (a common-centroid
    pair's inputs, A's outer and B's inner, entering over the middle of their own halves,
    mirror images of each other: each then about as far from its own landings as the
    other); others at the end nearer most of their landings. ``axis``: supplies that also
    get a trunk on the axis, in their channel at the pin's end; their pin is on it (the feed
    point between the halves). ``match``: pairs of nets whose tracks in a channel they share
    (in lanes of their own) are drawn equally long, the shorter one carried on past its last
    stub (equal wire capacitance: a common-centroid device's inner and outer nets), the
    first net's lane nearer the row in a channel below a row, the second's in a channel
    above one (a path from one row to the next, or across a row on its trunks, then has one
    near and one far lane whichever net it is on); a matched pair of mirror nets also gets
    trunks on both sides of the axis, each net the mirror image of itself. ``shield``: pairs
    of nets whose lanes, in a channel holding both of them and two supplies, lie between the
    supplies' lanes (supply, one net, the other, supply): each net then has one supply and
    its partner beside it. ``space``: net -> extra spacing (um) on each side of its tracks,
    beyond the rule's (less coupling to its neighbours; Magic's extraction counts a track's
    coupling to a rail unequally for vdd and vss, so a matched pair beside the two rails is
    matched only as far as that coupling is small)."""
    R = _R()
    widths = dict(widths or {})
    wmin = _snap(max(R.m3_w, R.m4_w, R.v2 + 2 * R.v2_m3, R.v3 + 2 * R.v3_m3_adj,
                     R.v3 + 2 * R.v3_m4) + 0.06)
    wid = lambda n: max(wmin, widths.get(n, 0.0))
    mirror = _mirror_nets(rows)
    partner = lambda n: mirror.get(n, n)
    cell = layout.create_cell(top)
    L = {k: layout.layer(*rules.layer(k)) for k in ("met2", "met3", "met4", "via2", "via3")}
    pin4 = layout.layer(*rules.pin("met4"))
    lab4 = layout.layer(*rules.label("met4"))

    # 1. x placement: mid centred on the axis, A outward to the left, B its mirror image
    placed_rows = []          # per row: [(Inst, DTrans)]
    for row in rows:
        items = []
        effs = [_eff(i.macro) for i in row.mid]
        span = lambda es: sum(e.width() for e in es) + gap * max(len(es) - 1, 0)
        if row.split is None:
            half = span(effs) / 2
            starts = [(-half, row.mid, effs)]
        else:
            k = row.split
            if not 0 < k < len(row.mid):
                raise FloorplanError(f"row {[i.name for i in row.mid]}: axis split {k} is not "
                                     "inside the row")
            lw, rw = span(effs[:k]), span(effs[k:])
            half = max(lw, rw) + gap / 2
            starts = [(-gap / 2 - lw, row.mid[:k], effs[:k]), (gap / 2, row.mid[k:], effs[k:])]
        for x, insts, es in starts:
            for inst, e in zip(insts, es):
                if inst.mirror:         # reflected: its left edge is -e.right
                    items.append((inst, db.DTrans(db.DTrans.M90,
                                                  db.DVector(_snap(x + e.right), 0.0))))
                else:
                    items.append((inst, db.DTrans(_snap(x - e.left), 0.0)))
                x += e.width() + gap
        x = -(half + gap) if row.mid else -axis_gap / 2
        for ia, ib in zip(row.a, row.b):
            e = _eff(ia.macro)
            dx = _snap(x - e.right)
            items.append((ia, db.DTrans(dx, 0.0)))
            items.append((ib, db.DTrans(db.DTrans.M90, db.DVector(-dx, 0.0))))
            x = e.left + dx - gap
        placed_rows.append(items)

    def tbox(box, tr, dy=0.0):
        return box.transformed(tr).moved(0, dy)

    # 2. landings per channel: channel 2r below row r, 2r + 1 above it
    land = {}           # channel -> {net: [DBox (row coordinates: y before stacking)]}
    count = {}
    for r, items in enumerate(placed_rows):
        for inst, tr in items:
            for t, term in inst.macro.terminals.items():
                if t not in inst.nets:
                    raise FloorplanError(f"{inst.name}: terminal {t!r} has no net")
                n = inst.nets[t]
                ch = 2 * r + (1 if term.side == "top" else 0)
                land.setdefault(ch, {}).setdefault(n, []).append(tbox(term.landing, tr))
                count[n] = count.get(n, 0) + 1
    dangling = [n for n, k in count.items() if k < 2 and n not in ports]
    if dangling:
        raise FloorplanError(f"nets with a single terminal and no port: {', '.join(sorted(dangling))}")
    missing = [p for p in ports if p not in count]
    if missing:
        raise FloorplanError(f"ports with no terminal: {', '.join(missing)}")
    chans = {}
    for ch, nets in land.items():
        for n in nets:
            chans.setdefault(n, set()).add(ch)

    # 3. trunks: x of each, clear of MiM met4 in the rows crossed and of each other
    row_x = []
    for items in placed_rows:
        bb = db.DBox()
        for inst, tr in items:
            bb += tbox(_eff(inst.macro), tr)
        row_x.append(bb)
    xl = min(b.left for b in row_x) - edge_margin
    xr = max(b.right for b in row_x) + edge_margin
    m4_block = {r: [tbox(i.macro.bbox, tr).enlarged(R.m4_sp + 0.2, 0) for i, tr in items
                    if _has_met4(i.macro)] for r, items in enumerate(placed_rows)}
    taken = []          # (x0, x1, ch0, ch1) of placed trunks (met4 incl. half the spacing)
    trunks = {}         # net -> [(x, width, ch0, ch1)]

    def free(x, w, c0, c1):
        a, b = x - w / 2 - R.m4_sp / 2, x + w / 2 + R.m4_sp / 2
        for r in range(len(rows)):
            if c0 <= 2 * r and c1 >= 2 * r + 1:       # the trunk crosses row r
                if any(a < k.right and b > k.left for k in m4_block[r]):
                    return False
        return not any(a < t1 and b > t0 and c0 <= d1 and c1 >= d0 for t0, t1, d0, d1 in taken)

    def take(n, x, w, c0, c1):
        taken.append((x - w / 2 - R.m4_sp / 2, x + w / 2 + R.m4_sp / 2, c0, c1))
        trunks.setdefault(n, []).append((x, w, c0, c1))

    def search(x0, w, c0, c1, side=0, pair=False):
        """Nearest free x to x0 (on the given side of the axis: -1 left, 0 any); with ``pair``
        the mirror position must be free too."""
        step = 0.05
        lim = w / 2 + R.m4_sp / 2 + 0.05          # keep clear of the axis when paired
        for k in range(0, 200000):
            for x in ((x0 + k * step, x0 - k * step) if k else (x0,)):
                x = _snap(x)
                if side < 0 and x > -lim:
                    continue
                if free(x, w, c0, c1) and (not pair or free(-x, w, c0, c1)):
                    return x
        raise FloorplanError("no room for a trunk")

    # the supplies first: trunks at both outer edges, spanning every channel, and on the axis
    # (spanning the supply's own channels) for those in ``axis``
    c_all = (0, 2 * len(rows) - 1)
    sx = xl
    for n in supplies:
        if n not in count:
            continue
        w = max(wid(n), supply_trunk_w)
        sx = _snap(sx - w / 2)
        take(n, sx, w, *c_all)
        take(n, -sx, w, *c_all)
        sx = _snap(sx - w / 2 - R.m4_sp - 0.1)
    for n in axis or ():     # only in the channel at its pin's end: the feed point
        w = max(wid(n), supply_trunk_w)
        c0 = c1 = max(chans[n]) if (pins or {}).get(n) == "top" else min(chans[n])
        if not free(0.0, w, c0, c1):
            raise FloorplanError(f"no room on the axis for {n}'s trunk (a MiM plate crosses it)")
        take(n, 0.0, w, c0, c1)
    # then the other nets, widest first; an A net and its B partner together
    need = sorted((n for n in chans if n not in supplies and (len(chans[n]) > 1 or n in ports)),
                  key=lambda n: (-wid(n), n))
    done = set()
    for n in need:
        if n in done:
            continue
        c0, c1 = min(chans[n]), max(chans[n])
        xs = [b.center().x for ch in chans[n] for b in land[ch][n]]
        x0 = statistics.median(xs)
        p = partner(n)
        if p != n and p in chans:
            if x0 > 0:          # place the left one of the pair; its partner mirrors it
                n, p = p, n
                xs = [-x for x in xs]
                x0 = -x0
            pc = (min(chans[p]), max(chans[p]))
            c0, c1 = min(c0, pc[0]), max(c1, pc[1])
            x = search(min(x0, 0.0), wid(n), c0, c1, side=-1, pair=True)
            take(n, x, wid(n), min(chans[n]), max(chans[n]))
            take(p, -x, wid(p), *pc)
            if {(n, p), (p, n)} & set(match or ()):
                # a common-centroid pair: each net lands on both sides of the axis, so each
                # gets its partner's trunk position too, beside it (both nets then mirror
                # themselves and reach their two halves alike)
                x2 = search(x, max(wid(n), wid(p)), c0, c1, side=-1, pair=True)
                take(p, x2, wid(p), *pc)
                take(n, -x2, wid(n), min(chans[n]), max(chans[n]))
            done |= {n, p}
        else:
            side = (pins or {}).get(n)
            if side in ("left", "right"):       # over the middle of its half
                mates = {m for pr in match or () if n in pr for m in pr}
                sgn = -1 if side == "left" else 1
                ends = [b.center().x for m in mates | {n} for ch in chans.get(m, ())
                        for b in land[ch][m] if b.center().x * sgn > 0]
                if not ends:
                    raise FloorplanError(f"pin of {n} on the {side}: no landing there")
                x0 = (min(ends) + max(ends)) / 2
            take(n, search(x0, wid(n), c0, c1), wid(n), c0, c1)
            done.add(n)

    # 4. lanes of each channel: a mirrored pair shares one when its tracks do not meet
    def extent(n, ch):
        xs = [(b.left, b.right) for b in land[ch][n]]
        xs += [(x - w / 2, x + w / 2) for x, w, c0, c1 in trunks.get(n, []) if c0 <= ch <= c1]
        return min(a for a, _ in xs), max(b for _, b in xs)

    lanes = {}          # channel -> [[nets]] nearest the row first
    for ch, nets in land.items():
        groups, seen = [], set()
        for n in sorted(nets, key=lambda n: (-wid(n), min(n, partner(n)), n)):
            if n in seen:
                continue
            p = partner(n)
            seen.add(n)
            if p != n and p in nets and p not in seen:
                (a0, a1), (b0, b1) = extent(n, ch), extent(p, ch)
                if a1 + R.m3_sp < b0 or b1 + R.m3_sp < a0:
                    groups.append([n, p])
                    seen.add(p)
                    continue
            groups.append([n])
        for a, b in match or ():    # the first nearer the row below it, the second above
            ia = next((i for i, g in enumerate(groups) if g == [a]), None)
            ib = next((i for i, g in enumerate(groups) if g == [b]), None)
            if ia is not None and ib is not None and (ia < ib) == bool(ch % 2):
                groups[ia], groups[ib] = groups[ib], groups[ia]
        for a, b in shield or ():
            sup = [g for g in groups if g[0] in supplies]
            pair = [g for g in groups if g[0] in (a, b) and len(g) == 1]
            if len(sup) >= 2 and len(pair) == 2:
                rest = [g for g in groups if g not in sup[:2] + pair]
                groups = sup[:1] + pair + sup[1:2] + rest
        lanes[ch] = groups

    space = dict(space or {})

    def lane_w(g):          # a lane's tracks with the extra spacing their nets ask
        return max(wid(n) + 2 * space.get(n, 0.0) for n in g)

    def lane_h(g):
        return lane_w(g) + R.m3_sp

    # 5. stack the rows: each channel holds its lanes, wells and keep-outs stay apart
    y = 0.0
    prev_eff_top = None
    dys, track_y = [], {}
    for r, items in enumerate(placed_rows):
        bb, eff = db.DBox(), db.DBox()
        for inst, tr in items:
            bb += tbox(inst.macro.bbox, tr)
            eff += tbox(_eff(inst.macro), tr)
        below = sum(lane_h(g) for g in lanes.get(2 * r, [])) + channel_margin
        above = sum(lane_h(g) for g in lanes.get(2 * r + 1, [])) + channel_margin
        dy = y + below - bb.bottom
        if prev_eff_top is not None:
            dy = max(dy, prev_eff_top + gap - eff.bottom)
        dy = _snap(dy)
        dys.append(dy)
        for ch, edge, sgn in ((2 * r, bb.bottom + dy, -1), (2 * r + 1, bb.top + dy, 1)):
            off = channel_margin
            for g in lanes.get(ch, []):
                w = lane_w(g)
                for n in g:
                    track_y[(ch, n)] = (_snap(edge + sgn * (off + w / 2)), wid(n))
                off += lane_h(g)
        y = bb.top + dy + above + row_gap
        prev_eff_top = eff.top + dy

    asm = Assembly(cell, [])
    for r, items in enumerate(placed_rows):
        for inst, tr in items:
            t = db.DTrans(db.DVector(0, dys[r])) * tr
            cell.insert(db.DCellInstArray(inst.macro.cell.cell_index(), t))
            asm.placed.append((inst, t))
            asm.netlist += inst.macro.netlist(inst.name, **inst.nets)

    # 6. stubs, tracks, trunks and the vias where they cross
    def cuts(via, x0, x1, y0, y1, in_lo, in_hi_adj):
        """``via`` cuts filling the crossing [x0, x1] x [y0, y1]: as many as fit, at least
        one at the centre; ``in_lo`` the enclosure across x, ``in_hi_adj`` along y."""
        size, sp = (R.v2, R.v2_sp) if via == "via2" else (R.v3, R.v3_sp)
        p, h = size + sp, size / 2

        def centres(a, b):
            if b < a + 1e-9:
                return [_snap((a + b) / 2)]
            k = int((b - a) / p + 1e-9) + 1
            c0 = (a + b) / 2 - (k - 1) * p / 2
            return [_snap(c0 + i * p) for i in range(k)]

        for x in centres(x0 + in_lo + h, x1 - in_lo - h):
            for yy in centres(y0 + in_hi_adj + h, y1 - in_hi_adj - h):
                cell.shapes(L[via]).insert(db.DBox(x - h, yy - h, x + h, yy + h))

    conns = {}          # (channel, net) -> [(x0, x1)] of stubs and trunks on its track
    for r in range(len(placed_rows)):
        for ch, sgn in ((2 * r, -1), (2 * r + 1, 1)):
            for n, boxes in land.get(ch, {}).items():
                ty, w = track_y[(ch, n)]
                for b in boxes:
                    b = b.moved(0, dys[r])
                    y0 = b.bottom if sgn > 0 else b.top        # over the whole landing
                    y1 = ty + sgn * w / 2
                    cell.shapes(L["met2"]).insert(db.DBox(b.left, min(y0, y1), b.right,
                                                          max(y0, y1)))
                    cuts("via2", b.left, b.right, ty - w / 2, ty + w / 2,
                         max(R.v2_m2, R.v2_m3), R.v2_m2_adj)
                    conns.setdefault((ch, n), []).append((b.left, b.right))
    for n, ts in trunks.items():
        for x, w, c0, c1 in ts:
            ys = [track_y[(ch, n)] for ch in range(c0, c1 + 1) if (ch, n) in track_y]
            lo = min(t - tw / 2 for t, tw in ys)
            hi = max(t + tw / 2 for t, tw in ys)
            if hi - lo < 2.0:               # room for a port's pin and label
                lo, hi = lo - 1.0, hi + 1.0
            box = db.DBox(x - w / 2, lo, x + w / 2, hi)
            cell.shapes(L["met4"]).insert(box)
            asm.trunks.setdefault(n, []).append(box)
            for ch in range(c0, c1 + 1):
                if (ch, n) in track_y:
                    t, tw = track_y[(ch, n)]
                    cuts("via3", x - w / 2, x + w / 2, t - tw / 2, t + tw / 2,
                         max(R.v3_m4, R.v3_m3_adj), R.v3_m3_adj)
                    conns.setdefault((ch, n), []).append((x - w / 2, x + w / 2))
    span = {k: (min(a for a, _ in cs), max(b for _, b in cs)) for k, cs in conns.items()}
    for a, b in match or ():       # matched nets: their tracks as long as each other's
        for ch in range(2 * len(rows)):
            ka, kb = (ch, a), (ch, b)
            if ka in span and kb in span and track_y[ka][0] != track_y[kb][0]:
                u = (min(span[ka][0], span[kb][0]), max(span[ka][1], span[kb][1]))
                span[ka] = span[kb] = u
    for (ch, n), (lo, hi) in span.items():
        ty, w = track_y[(ch, n)]
        x0 = _snap(lo - 0.1)
        x1 = _snap(hi + 0.1)
        b = db.DBox(x0, ty - w / 2, x1, ty + w / 2)
        cell.shapes(L["met3"]).insert(b)
        asm.tracks.setdefault(n, []).append(b)
    for n in ports:
        # the pin at one end of the net's leftmost trunk: the end ``pins`` names, else the one
        # nearer most of the net's landings
        box = min(asm.trunks[n], key=lambda b: abs(b.center().x) if n in axis else b.left)
        ys = [track_y[(ch, n)][0] for ch in chans[n] for _ in land[ch][n]]
        h = min(2.0, box.height())
        end = (pins or {}).get(n)
        if end not in ("top", "bottom"):
            end = "top" if sorted(ys)[len(ys) // 2] > box.center().y else "bottom"
        if end == "top":
            pb = db.DBox(box.left, box.top - h, box.right, box.top)
        else:
            pb = db.DBox(box.left, box.bottom, box.right, box.bottom + h)
        cell.shapes(pin4).insert(pb)
        cell.shapes(lab4).insert(db.DText(n, db.DTrans(pb.center() - db.DPoint())))
    cell.flatten(-1, True)
    return asm
