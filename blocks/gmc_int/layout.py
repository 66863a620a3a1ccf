"""Layout generator of the front-end Gm-C integrator: an analog floorplan, ``cell(layout)``.

Devices come from Magic's generators through kiln.devices, sized from the schematic netlist
(blocks/gmc_int/gmc_int.spice: W, L, nf of each instance), placed by kiln.floorplan in rows
mirrored about one vertical axis: the A half left, the B half its mirror image right, the
shared devices on the axis. ``PLAN`` reads bottom to top, each row as (on the axis, A half
from the axis outward); ``MIRROR`` names each A device's B image. The floorplan follows the
current:

* bottom: the fixed output sinks next to their bias diode on the axis (their sources on the
  same vss track, beside the vss pin: a sink's current follows its diode only if their
  sources sit at one potential; with the sinks' sources 165 um out on the track the
  extracted output common mode sat 112 mV above vocm), then the tails; above them the cascoded sinks, the CMFB-controlled sinks and
  the loop amplifiers' sinks beside the nfet bias and the CMFB pairs on the axis;
* the degeneration row: on the axis the degeneration proper as matched unit segments in
  common centroid, RA1 RB1 (trim switches) RB2 RA2, with a dummy unit at each end; beside it
  each half's current injector M2A and its five trim halves, their far ends facing the
  switches, their near ends (sa) the injector;
* the input pair on the axis (common-centroid A B B A islands with dummies in one deep
  n-well), the followers' current sources, the loop amplifiers and their compensation beside it;
* the fold cascodes, with the bias (nfet and pfet mirrors) on the axis; then the fold tops
  with their bias diode MPF between them, on the same vdd rail;
* top: the integrating and CMFB capacitors, split left/right (C1A, C1B, CXN mirrored by
  C2A, C2B, CXP: each output sees the same MiM plates on both sides).

Every terminal faces the channel toward its net's other devices (``SIDES``); the wide nets
get wide tracks and trunks (``WIDE``). ``build(gds)`` writes the GDS (flat top cell
``gmc_int``) and refuses to write it when the layout's own netlist differs from the schematic.
"""
from pathlib import Path

import klayout.db as db

from blocks.gmc_int import bench
from kiln import devices, floorplan
from kiln.layout import Inst
from kiln.netlist import subckt

HERE = Path(__file__).resolve().parent
TOP = "gmc_int"
SCHEMATIC = HERE / "gmc_int.spice"
PAIR = ("M1A", "M1B", "M1DA", "M1DB")     # the pair macro also draws the dummies
# rows bottom to top: (on the axis, left to right; the A half from the axis outward)
PLAN = [
    (["MT0", "MNS"], ["MNA", "MTA"]),
    ([], ["MCT2", "MC2A", "RE2A", "MC2B", "RE2B", "MSA", "MNVA", "MNCA"]),
    (["RDL", "RA1", "RB1", "S4", "S3", "S2", "S1", "S0", "RB2", "RA2", "RDR"],
     ["M2A", "R4A", "R3A", "R2A", "R1A", "R0A"]),
    (["PAIR", "PAIR_R"], ["MP1A", "MAA", "RZA", "CCA"]),
    (["MB0", "MB1", "MB2", "MB5", "MNC", "MCN", "MPB", "MPC", "MPN", "MPS", "MPT", "MCX",
      "MCY", "MCX2"], ["MCA"]),
    (["MPF"], ["MFA"]),
    ([], ["C1A", "C1B", "CXN"]),
]
# each A device's mirror image in the B half, where it is not the name ending in B: the CMFB
# pair sensing outn (A's output) mirrors the one sensing outp; the caps: the plate on outn's
# side mirrors the plate on outp's side
MIRROR = {"C1A": "C2A", "C1B": "C2B", "CXN": "CXP", "MCT2": "MCT1", "MC2A": "MC1A",
          "RE2A": "RE1A", "MC2B": "MC1B", "RE2B": "RE1B"}
# axis devices right of the axis drawn reflected, so that a common-centroid row is its own
# mirror image (RA2's terminals mirror RA1's, RB2's RB1's)
MID_MIRRORED = {"RB2", "RA2", "RDR"}
# terminal sides (kiln.devices: "top"/"bottom" edge of the macro) where the defaults (g, d top;
# s, b bottom; r0 top, r1 and b bottom; c0 top, c1 bottom) face away from the net's devices
SIDES = {
    "M2A": {"s": "top", "d": "top", "g": "bottom"},
    "MFA": {"d": "bottom", "s": "top", "b": "top", "g": "top"},
    "MCA": {"s": "top", "d": "bottom", "g": "bottom", "b": "top"},
    "S1": {"d": "bottom"}, "S2": {"d": "bottom"}, "S3": {"d": "bottom"},
    "S4": {"d": "bottom"},
    "C1A": {"c0": "bottom"}, "C1B": {"c0": "bottom"}, "CXN": {"c0": "bottom"},
    "RZA": {"r1": "top"},
    "MPF": {"s": "top", "b": "top", "d": "top", "g": "top"},   # on the fold tops' vdd track
    "PAIR": {"ga": "top", "gb": "top"},        # both inputs on one channel (a half allows it)
}
# met2 columns on the other side of a macro than its default (top-side terminals right of the
# core, bottom-side ones left): the pair's and the trim switches' A terminals left of the
# axis, their B terminals right of it
COLS = {"PAIR": {"ga": "left", "da": "left", "sa": "left", "w": "left",
                 "gb": "right", "db": "right", "sb": "right"},     # w2 opposite w
        "S1": {"s": "right"}, "S2": {"s": "right"}, "S3": {"s": "right"}, "S4": {"s": "right"},
        "MNA": {"s": "right"}}       # the output sink's source next to its bias diode MNS
# the longest devices are drawn as stacked parts (kiln.devices.nfet/pfet ``stack``)
STACK = {"MFA": 4, "MTA": 5, "MNA": 2, "MSA": 2, "MP1A": 2}
# the supply pins on the axis, where most of their current is drawn: vdd at the top (the fold
# tops' 2.2 mA, drawn at their inner edges, with their bias diode MPF between them on the
# same rail), vss at the bottom (tails and output sinks, 2.6 mA). Fed on the axis, each rail
# reaches both halves alike: a pin at one edge left the far half's output sink 3 mV higher
# on vss, 2.4 % less current, 14.8 mV of input offset (measured, extracted, tt)
PINS = {"vdd": "top", "vss": "bottom"}
AXIS_SUPPLIES = ("vdd", "vss")
# wide wires: supplies; the nets whose wire resistance adds to the degeneration or carries
# the tail currents (an asymmetric drop there is input offset); the fold nodes; the outputs
WIDE = {"vdd": 6.0, "vss": 6.0, "sa": 2.0, "sb": 2.0, "mid": 2.0, "fa": 1.5, "fb": 1.5,
        "outp": 1.5, "outn": 1.5, "ka": 1.0, "kb": 1.0, "inp": 2.0, "inn": 2.0}
# the common-centroid pair's nets: A's (outer islands, outer resistor units) and B's (inner)
# tracks drawn equally long in every channel they share, for equal wire capacitance
MATCH = [("inp", "inn"), ("sa", "sb"), ("xa", "xb")]
# a device whose current flows through a wide signal net (a transistor's source or drain, a
# resistor's end on one), or a transistor of W >= COL_W_WIDE_W um (100 uA and more here), gets
# met2 columns this wide, and so landings and stubs this wide: a 0.3 um column or stub is about
# 0.4 ohm/um, and on sa/sb an asymmetric few ohms is input offset
COL_W_WIDE = 1.0
COL_W_WIDE_W = 200


def mirror_name(a):
    """The B image of A-half instance ``a``."""
    return MIRROR.get(a) or (a[:-1] + "B" if a.endswith("A") else None)


def _col_w(nets, w=0.0):
    wide = set(nets) & (set(WIDE) - set(bench.SUPPLIES)) or w >= COL_W_WIDE_W
    return COL_W_WIDE if wide else 0.3


def _macro(layout, dev, workdir, name):
    p = dev.params
    m = dev.model.replace("sky130_fd_pr__", "")
    sides = SIDES.get(name)
    if m.startswith(("nfet", "pfet")):
        nf = int(p.get("NF", 1))
        fn = devices.nfet if m.startswith("nfet") else devices.pfet
        mac = fn(layout, w=p["W"] / nf, l=p["L"], nf=nf, model=dev.model, workdir=workdir,
                 stack=STACK.get(name, 1), sides=sides, cols=COLS.get(name),
                 col_w=_col_w([dev.nets[0], dev.nets[2]], p["W"]))
        return mac, dict(zip("dgsb", dev.nets))
    if m.startswith("res_high_po_"):
        mac = devices.res_high_po(layout, width=m.rsplit("_", 1)[1], l=p["L"], workdir=workdir,
                                  sides=sides, col_w=_col_w(dev.nets[:2]))
        return mac, dict(zip(("r0", "r1", "b"), dev.nets))
    if m == "cap_mim_m3_1":
        mac = devices.cap_mim(layout, w=p["W"], l=p["L"], workdir=workdir, sides=sides)
        return mac, dict(zip(("c0", "c1"), dev.nets))
    raise ValueError(f"no layout generator for {dev.model} ({dev.name})")


def _pair(layout, by, workdir):
    """One half of the input pair (dnw_pair order "ab": an A island left, a B island right,
    half of each device's fingers); the plan places it and its mirror image on the axis."""
    a, b, da, _ = (by[n] for n in PAIR)
    nf = int(a.params["NF"])
    dummies = int(da.params["NF"]) // 4      # per island side
    mac = devices.dnw_pair(layout, w=a.params["W"] / nf, l=a.params["L"], nf=nf // 2,
                           dummies=dummies, workdir=workdir, cols=COLS["PAIR"],
                           sides=SIDES["PAIR"], order="ab",
                           col_w=_col_w([a.nets[2], b.nets[2], a.nets[0], b.nets[0]]))
    nets = {"da": a.nets[0], "ga": a.nets[1], "sa": a.nets[2],
            "db": b.nets[0], "gb": b.nets[1], "sb": b.nets[2], "w": "vdd", "w2": "vdd"}
    return mac, nets


def _inst(layout, name, by, workdir, plan_name=None):
    """Inst of schematic instance ``name``, drawn with the plan entries of ``plan_name``
    (the A device it mirrors; default itself)."""
    if name in ("PAIR", "PAIR_R"):      # the input pair's halves: A B | B A
        return Inst("M1", *_pair(layout, by, workdir), mirror=name == "PAIR_R")
    return Inst(name, *_macro(layout, by[name], workdir, plan_name or name),
                mirror=name in MID_MIRRORED)


def cell(layout, workdir=None):
    """Build the integrator in ``layout``; return the kiln.layout.Assembly (top cell, the
    layout's own netlist lines, and where each terminal landing sits). Every device is drawn
    at the schematic's model and sizes (``SCHEMATIC``, next to this file)."""
    ports, devs = subckt(SCHEMATIC, TOP)
    by = {d.name: d for d in devs}
    placed = [n for mid, a in PLAN for n in mid + a + [mirror_name(x) for x in a]
              if n not in ("PAIR", "PAIR_R")] + list(PAIR)
    lost = sorted(set(by) - set(placed))
    if lost:
        raise ValueError(f"{SCHEMATIC}: instances not in the layout plan: {', '.join(lost)}")
    extra = sorted({n for n in placed if n not in by} |
                   {n for n in placed if placed.count(n) > 1})
    if extra:
        raise ValueError(f"layout plan: instances unknown to {SCHEMATIC.name} or placed twice: "
                         f"{', '.join(extra)}")
    # Magic's generator for all distinct devices at once (empty cache: 18 s -> 7 s)
    todo = [(n, n) for mid, a in PLAN for n in mid + a] + \
           [(mirror_name(n), n) for _, a in PLAN for n in a]
    first = {}
    for n, pn in todo:
        d = by.get(n)
        key = n if n.startswith("PAIR") else (d.model, tuple(sorted(d.params.items())),
                                           STACK.get(pn, 1), str(SIDES.get(pn)))
        first.setdefault(key, (n, pn))
    devices.warm([lambda ly, n=n, pn=pn: _inst(ly, n, by, workdir, pn)
                  for n, pn in first.values()])
    rows = [floorplan.Row(mid=[_inst(layout, n, by, workdir) for n in mid],
                          a=[_inst(layout, n, by, workdir) for n in a],
                          b=[_inst(layout, mirror_name(n), by, workdir, n) for n in a])
            for mid, a in PLAN]
    return floorplan.assemble(layout, TOP, rows, ports, widths=WIDE, supplies=bench.SUPPLIES,
                              pins=PINS, axis=AXIS_SUPPLIES, match=MATCH)


def _norm(lines):
    """Netlist lines as comparable tuples; lines of one instance name (the input pair's two
    halves each draw half of M1A, M1B and their dummies) merge, their W and nf summed."""
    out = {}
    for line in lines:
        tok = line.split()
        ps = {k.upper(): round(float(v), 4) for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        ps = {k: v for k, v in ps.items() if not (k in ("MF", "MULT") and v == 1)}
        key = (tok[0].upper(), tuple(t for t in tok[1:] if "=" not in t),
               tuple(sorted((k, v) for k, v in ps.items() if k not in ("W", "NF"))))
        acc = out.setdefault(key, {})
        for k in ("W", "NF"):
            if k in ps:
                acc[k] = round(acc.get(k, 0.0) + ps[k], 4)
    return sorted(k[:2] + (tuple(sorted(k[2] + tuple(v.items()))),) for k, v in out.items())


def build(gds, workdir=None):
    """Write the layout to ``gds``; return (top cell name, {"inst.term": [l, b, r, t] um}).
    Before writing, the layout's own netlist is checked against the schematic's (devices,
    nets, models and sizes); it refuses to write on any difference."""
    layout = db.Layout()
    layout.dbu = 0.001
    asm = cell(layout, workdir)
    top, lines = asm.cell, asm.netlist
    _, devs = subckt(SCHEMATIC, TOP)
    want = _norm(d.line() for d in devs)
    got = _norm(lines)
    if want != got:
        extra = sorted(set(got) - set(want))[:4]
        miss = sorted(set(want) - set(got))[:4]
        raise ValueError(f"layout netlist differs from {SCHEMATIC}: layout only {extra}; "
                         f"schematic only {miss}")
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.select_cell(top.cell_index())       # the flat top only, not the macro cells
    layout.write(str(gds), opts)
    return TOP, asm.landings()
