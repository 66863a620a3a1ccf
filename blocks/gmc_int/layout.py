"""Layout generator of the front-end Gm-C integrator: ``cell(layout)`` returns (cell, netlist).

Devices come from Magic's generators through kiln.devices, sized from the schematic netlist
(blocks/gmc_int/gmc_int.spice: W, L, nf of each instance), placed in rows and wired by
kiln.layout. The plan below only says which instance sits in which row; the input pair is one
macro: common-centroid A B B A islands with dummies in one deep n-well (body = source).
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
ROWS = [
    ["PAIR", "RA", "RB"],
    ["MB0", "MB1", "MB2", "MNC", "MT0", "MT1", "M2A", "M2B", "M4CA", "M4CB", "M4A", "M4B",
     "MCX", "MCY"],
    ["MPB", "MPC", "MPN", "MPT", "M5A", "M5B", "MCT1", "MCT2", "MC1A", "MC1B", "MC2A", "MC2B"],
    ["M3A", "M3B", "M6A", "M6B"],
    ["C1A", "C1B", "C2A", "C2B"],
]
SUPPLIES = ("vdd", "vss")               # nets the benches drive from ideal sources
# wide wires: supplies, and the nets whose wire resistance adds to the degeneration or carries
# the tail currents (an asymmetric drop there is input offset)
WIDE = {"vdd": 3.0, "vss": 3.0, "sa": 2.0, "sb": 2.0, "mid": 2.0, "fa": 1.5, "fb": 1.5}


def _macro(layout, dev, workdir):
    p = dev.params
    m = dev.model.replace("sky130_fd_pr__", "")
    if m.startswith(("nfet", "pfet")):
        nf = int(p.get("NF", 1))
        fn = devices.nfet if m.startswith("nfet") else devices.pfet
        mac = fn(layout, w=p["W"] / nf, l=p["L"], nf=nf, model=dev.model, workdir=workdir)
        return mac, dict(zip("dgsb", dev.nets))
    if m.startswith("res_high_po_"):
        mac = devices.res_high_po(layout, width=m.rsplit("_", 1)[1], l=p["L"], workdir=workdir)
        return mac, dict(zip(("r0", "r1", "b"), dev.nets))
    if m == "cap_mim_m3_1":
        mac = devices.cap_mim(layout, w=p["W"], l=p["L"], workdir=workdir)
        return mac, dict(zip(("c0", "c1"), dev.nets))
    raise ValueError(f"no layout generator for {dev.model} ({dev.name})")


def cell(layout, workdir=None, resize=None):
    """Build the integrator in ``layout``; return the kiln.layout.Assembly (top cell, the
    layout's own netlist lines, and where each terminal landing sits). ``resize``
    ({instance: {"L": um, ...}}) draws those devices at other sizes than the schematic's:
    only for planted faults."""
    ports, devs = subckt(SCHEMATIC, TOP)
    by = {d.name: d for d in devs}
    for name, params in (resize or {}).items():
        by[name].params.update(params)
    placed = [n for row in ROWS for n in row if n != "PAIR"] + list(PAIR)
    lost = sorted(set(by) - set(placed))
    if lost:
        raise ValueError(f"{SCHEMATIC}: instances not in the layout plan: {', '.join(lost)}")
    rows = []
    for row in ROWS:
        out = []
        for n in row:
            if n == "PAIR":
                a, b, da, _ = (by[n] for n in PAIR)
                nf = int(a.params["NF"])
                dummies = int(da.params["NF"]) // 4      # per island side
                mac = devices.dnw_pair(layout, w=a.params["W"] / nf, l=a.params["L"], nf=nf,
                                       dummies=dummies, workdir=workdir)
                nets = {"da": a.nets[0], "ga": a.nets[1], "sa": a.nets[2],
                        "db": b.nets[0], "gb": b.nets[1], "sb": b.nets[2], "w": "vdd"}
                out.append(Inst("M1", mac, nets))
            else:
                mac, nets = _macro(layout, by[n], workdir)
                out.append(Inst(n, mac, nets))
        rows.append(out)
    asm = assemble(layout, TOP, rows, ports, widths=WIDE)
    return asm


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
