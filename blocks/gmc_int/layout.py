"""Layout generator of the front-end Gm-C integrator: ``cell(layout)`` returns (cell, netlist).

Devices come from Magic's generators through kiln.devices, sized from the schematic netlist
(blocks/gmc_int/gmc_int.spice: W, L, nf of each instance), placed in rows and wired by
kiln.layout. The plan below says which instance sits in which row (``ROWS``) and which long
devices are folded into stacked parts (``STACK``); the input pair is one macro:
common-centroid A B B A islands with dummies in one deep n-well (body = source).
``build(gds)`` writes the GDS (flat top cell ``gmc_int``) and refuses to write it when the
layout's own netlist differs from the schematic.
"""
from pathlib import Path

import klayout.db as db

from kiln import devices
from kiln.layout import Inst, assemble
from kiln.netlist import subckt

HERE = Path(__file__).resolve().parent
TOP = "gmc_int"
SCHEMATIC = HERE / "gmc_int.spice"
PAIR = ("M1A", "M1B", "M1DA", "M1DB")     # the pair macro also draws the dummies
# rows bottom to top: tails and fixed sinks; the cascoded output sinks, current injectors,
# loop-amplifier sinks and the nfet bias; the input pair with the degeneration, its trim
# segments and the CMFB pairs; the pfet bias, loop amplifiers with their compensation and the
# followers' current sources; the fold cascodes with the output capacitors; the fold tops.
# Each A/B pair sits side by side in one row.
ROWS = [
    ["MTA", "MTB", "MNA", "MNB"],
    ["MNCA", "MNCB", "MNVA", "MNVB", "M2A", "M2B", "MSA", "MSB", "MB0", "MB1", "MB2", "MB5",
     "MNC", "MNS", "MT0"],
    ["PAIR", "RA", "RB", "R0A", "R0B", "S0", "R1A", "R1B", "S1", "R2A", "R2B", "S2",
     "R3A", "R3B", "S3", "R4A", "R4B", "S4", "MCT1", "MCT2", "MC1A", "MC1B", "MC2A", "MC2B",
     "RE1A", "RE1B", "RE2A", "RE2B", "MCN"],
    ["MPB", "MPC", "MPN", "MPF", "MPS", "MPT", "MCX", "MCY", "MCX2", "MAA", "MAB", "RZA", "RZB",
     "CCA", "CCB", "MP1A", "MP1B"],
    ["MCA", "MCB", "C1A", "C1B", "C2A", "C2B", "CXP", "CXN"],
    ["MFA", "MFB"],
]
# the longest devices are drawn as stacked parts (kiln.devices.nfet/pfet ``stack``) so that
# the rows come out of about one width
STACK = {"MFA": 4, "MFB": 4, "MTA": 4, "MTB": 4, "MNA": 2, "MNB": 2, "MSA": 2, "MSB": 2,
         "MP1A": 2, "MP1B": 2}
SUPPLIES = ("vdd", "vss")               # nets the benches drive from ideal sources
# wide wires: supplies; the nets whose wire resistance adds to the degeneration or carries
# the tail currents (an asymmetric drop there is input offset); the fold nodes; the outputs
WIDE = {"vdd": 3.0, "vss": 3.0, "sa": 2.0, "sb": 2.0, "mid": 2.0, "fa": 1.5, "fb": 1.5,
        "outp": 1.5, "outn": 1.5}
# a device whose current flows through a wide signal net (a transistor's source or drain, a
# resistor's end on one), or a transistor of W >= COL_W_WIDE_W um (100 uA and more here), gets
# met2 columns this wide, and so landings and stubs this wide: a 0.3 um column or stub is about
# 0.4 ohm/um, and on sa/sb an asymmetric few ohms is input offset
COL_W_WIDE = 1.0
COL_W_WIDE_W = 200


def _col_w(nets, w=0.0):
    wide = set(nets) & (set(WIDE) - set(SUPPLIES)) or w >= COL_W_WIDE_W
    return COL_W_WIDE if wide else 0.3


def _macro(layout, dev, workdir):
    p = dev.params
    m = dev.model.replace("sky130_fd_pr__", "")
    if m.startswith(("nfet", "pfet")):
        nf = int(p.get("NF", 1))
        fn = devices.nfet if m.startswith("nfet") else devices.pfet
        mac = fn(layout, w=p["W"] / nf, l=p["L"], nf=nf, model=dev.model, workdir=workdir,
                 stack=STACK.get(dev.name, 1),
                 col_w=_col_w([dev.nets[0], dev.nets[2]], p["W"]))
        return mac, dict(zip("dgsb", dev.nets))
    if m.startswith("res_high_po_"):
        mac = devices.res_high_po(layout, width=m.rsplit("_", 1)[1], l=p["L"], workdir=workdir,
                                  col_w=_col_w(dev.nets[:2]))
        return mac, dict(zip(("r0", "r1", "b"), dev.nets))
    if m == "cap_mim_m3_1":
        mac = devices.cap_mim(layout, w=p["W"], l=p["L"], workdir=workdir)
        return mac, dict(zip(("c0", "c1"), dev.nets))
    raise ValueError(f"no layout generator for {dev.model} ({dev.name})")


def _pair(layout, by, workdir):
    a, b, da, _ = (by[n] for n in PAIR)
    nf = int(a.params["NF"])
    dummies = int(da.params["NF"]) // 4      # per island side
    mac = devices.dnw_pair(layout, w=a.params["W"] / nf, l=a.params["L"], nf=nf,
                           dummies=dummies, workdir=workdir,
                           col_w=_col_w([a.nets[2], b.nets[2], a.nets[0], b.nets[0]]))
    nets = {"da": a.nets[0], "ga": a.nets[1], "sa": a.nets[2],
            "db": b.nets[0], "gb": b.nets[1], "sb": b.nets[2], "w": "vdd"}
    return mac, nets


def _inst(layout, name, by, workdir):
    if name == "PAIR":
        return Inst("M1", *_pair(layout, by, workdir))
    return Inst(name, *_macro(layout, by[name], workdir))


def cell(layout, workdir=None, resize=None):
    """Build the integrator in ``layout``; return the kiln.layout.Assembly (top cell, the
    layout's own netlist lines, and where each terminal landing sits). ``resize``
    ({instance: {"L": um, "model": kit model, ...}}) draws those devices at other sizes (or
    another fixed-width resistor model) than the schematic's: only for planted faults."""
    ports, devs = subckt(SCHEMATIC, TOP)
    by = {d.name: d for d in devs}
    for name, params in (resize or {}).items():
        params = dict(params)
        by[name].model = params.pop("model", by[name].model)
        by[name].params.update(params)
    placed = [n for row in ROWS for n in row if n != "PAIR"] + list(PAIR)
    lost = sorted(set(by) - set(placed))
    if lost:
        raise ValueError(f"{SCHEMATIC}: instances not in the layout plan: {', '.join(lost)}")
    extra = sorted({n for n in placed if n not in by} |
                   {n for n in placed if placed.count(n) > 1})
    if extra:
        raise ValueError(f"layout plan: instances unknown to {SCHEMATIC.name} or placed twice: "
                         f"{', '.join(extra)}")
    # Magic's generator for all distinct devices at once (empty cache: 18 s -> 7 s)
    first = {}
    for n in (n for row in ROWS for n in row):
        d = by.get(n)
        key = "PAIR" if n == "PAIR" else (d.model, tuple(sorted(d.params.items())),
                                           STACK.get(n, 1))
        first.setdefault(key, n)
    devices.warm([lambda ly, n=n: _inst(ly, n, by, workdir) for n in first.values()])
    rows = [[_inst(layout, n, by, workdir) for n in row] for row in ROWS]
    return assemble(layout, TOP, rows, ports, widths=WIDE)


def _norm(line):
    tok = line.split()
    ps = ((k.upper(), round(float(v), 4)) for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t))
    return (tok[0].upper(), tuple(t for t in tok[1:] if "=" not in t),
            tuple(sorted(p for p in ps if not (p[0] in ("MF", "MULT") and p[1] == 1))))


def build(gds, workdir=None, resize=None):
    """Write the layout to ``gds``; return (top cell name, {"inst.term": [l, b, r, t] um}).
    With ``resize`` (a planted fault, see ``cell``) the self-check against the schematic is
    left to LVS."""
    layout = db.Layout()
    layout.dbu = 0.001
    asm = cell(layout, workdir, resize)
    top, lines = asm.cell, asm.netlist
    _, devs = subckt(SCHEMATIC, TOP)
    want = sorted(_norm(d.line()) for d in devs)
    got = sorted(_norm(l) for l in lines)
    if want != got and not resize:
        extra = sorted(set(got) - set(want))[:4]
        miss = sorted(set(want) - set(got))[:4]
        raise ValueError(f"layout netlist differs from {SCHEMATIC}: layout only {extra}; "
                         f"schematic only {miss}")
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.select_cell(top.cell_index())       # the flat top only, not the macro cells
    layout.write(str(gds), opts)
    return TOP, asm.landings()
