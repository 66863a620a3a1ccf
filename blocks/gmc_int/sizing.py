"""Hand analysis of the front-end Gm-C integrator (first form: no loop amplifiers yet).

The block figures come from textbook formulas; the numbers they take are the kit's own:
the degeneration resistor from the res_high_po model equation and its parameters (read from
the kit's library files), and each transistor's gm, gds and Vdsat from a one-run ngspice
characterisation of that transistor alone (gm/Id method: the device at its branch current,
its gate-source voltage set by a diode-connected copy, its drain at the planned voltage).
No block-level simulation enters; ``python -m blocks.gmc_int.sizing`` prints each figure
beside the value the benches simulated (build/gmc_int/measure/schematic/<corner>.json).

Half circuit (A side; B mirrors it), with the outputs held at VOCM:
  RA (degeneration, sa to the virtual ground mid), M1A input (sa source, body tied), M2A tail
  (sinks I_t from sa), M3A top (sources I_t into fa), M6A fold top (I_f into fa), M5A cascode
  (fa to outp), M4CA/M4A cascoded sink (I_f).

  Gm_half = gm1 / (1 + gm1 R)                    degenerated transconductance
  gm      = Gm_half / 2                          circulating current per differential volt
  Rout    = gm5 ro5 (ro3 || ro6)  ||  gm4c ro4c ro4
  A_dc    = Gm_half * Rout                       (= gm / gout of the bench)
  i_n^2   = in2(M1)/(1+gm1 R)^2 + (4kT/R + in2(M2)) (gm1 R/(1+gm1 R))^2
            + in2(M3) + in2(M6) + in2(M4)        output noise current of one half; in2 is a
                                                 device's drain noise (thermal + flicker)
  vn      = sqrt(2 i_n^2) / Gm_half              input-referred, differential
  HD3     = (1/32) (Vid / Vov)^2 / (1 + gm1 R)^3 (square-law pair, degenerated; Sansen)
"""
import json
import math
import re
from pathlib import Path

import numpy as np

from kiln import BUILD, corners as _corners, kit, ngspice
from kiln.netlist import subckt

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE / "gmc_int.spice"
K_B = 1.380649e-23
GAMMA = 2 / 3          # channel thermal-noise factor of a long-channel device in saturation
# planned node voltages (V) at the typical corner: the drain-source voltage each device is
# characterised at. fa: one |Vdsat| + margin below VDD; sa: input common mode minus Vgs.
PLAN = {"fa": 1.40, "sa": 0.40, "ka": 0.35}


def _lib_text(*parts):
    return (kit.pdk_dir() / "libs.tech/combined" / Path(*parts)).read_text()


def degeneration_ohm(width, l_um, corner="tt"):
    """Resistance of sky130_fd_pr__res_high_po_<width> of body length ``l_um`` from the kit's
    model equation: R = rhead_ps / (weff + 0.1558) + rsh (l + dl) / weff, its parameters read
    from models_resistors.spice and parameters_res_{nom,high,low}.spice (hh/ll corners)."""
    model = _lib_text("continuous", "models_resistors.spice")
    body = model[model.index(".subckt  sky130_fd_pr__res_high_po "):]
    rhead = float(re.search(r"rhead_ps\s*=\s*([\d.]+)", body).group(1))
    dl = float(re.search(r"leff\s*=\s*\{l\+([\d.]+)\}", body).group(1))
    dwh = float(re.search(r"rhead_model\s+w\s*=\s*\{weff\+([\d.]+)\}", body).group(1))
    which = {"hh": "high", "ll": "low"}.get(corner, "nom")
    par = _lib_text("continuous", f"parameters_res_{which}.spice")
    m = re.search(r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{([\d.]+)\+corner_factor\*(-?[\d.]+)\}", par)
    rsh = float(m.group(1)) + float(m.group(2))
    w = float(width.replace("p", "."))
    return rhead / (w + dwh) + rsh * (l_um + dl) / w


def _ratio(by, out, ref):
    """Mirror ratio W/L of ``out`` over ``ref``."""
    return (by[out].params["W"] / by[out].params["L"]) / (by[ref].params["W"] / by[ref].params["L"])


def branch_currents(by, itune, ibias):
    """Branch currents (A) from the mirror ratios of the netlist, and the supply current
    (both reference currents included: the bench sources them from VDD)."""
    i_pt = itune * _ratio(by, "MT1", "MT0")             # MT1 -> diode MPT
    i_pb = ibias * _ratio(by, "MB1", "MB0")             # MB1 -> diode MPB
    c = {"tail": itune * _ratio(by, "M2A", "MT0"),
         "top": i_pt * _ratio(by, "M3A", "MPT"),
         "fold": i_pb * _ratio(by, "M6A", "MPB")}
    c["fold_out"] = c["top"] + c["fold"] - c["tail"]
    c["idd"] = (2 * (c["top"] + c["fold"]) + i_pt + i_pb
                + ibias * _ratio(by, "MB2", "MB0")        # MPC branch (vcp)
                + i_pb * _ratio(by, "MPN", "MPB")         # MPN branch (vcn)
                + 2 * i_pb * _ratio(by, "MCT1", "MPB")    # CMFB tails
                + ibias + itune)
    return c


# device, branch current key, |Vds| (V), polarity
def _devices(plan, vdd, vocm):
    return [("M1A", "tail", plan["fa"] - plan["sa"], "n"),
            ("M2A", "tail", plan["sa"], "n"),
            ("M3A", "top", vdd - plan["fa"], "p"),
            ("M6A", "fold", vdd - plan["fa"], "p"),
            ("M5A", "fold_out", plan["fa"] - vocm, "p"),
            ("M4CA", "fold_out", vocm - plan["ka"], "n"),
            ("M4A", "fold_out", plan["ka"], "n")]


def characterise(corner, items, folder, f_noise=None):
    """One ngspice run: each (tag, device, current, |Vds|, polarity) alone; return
    {tag: {gm, gds, id, vdsat[, in2]}} from the device's own operating-point parameters and,
    with ``f_noise``, its drain-current noise density in2 (A^2/Hz: thermal and flicker, from
    the kit model) at that frequency, its gate held by a 1 F capacitor."""
    lines = [f"* gmc_int sizing: device characterisation, corner {corner.name}",
             f'.lib "{kit.spice_lib()}" {corner.lib}', f".temp {corner.temp_c}",
             f"Vdd vdd 0 {corner.vdd_v}"]
    saves, noise = [], []
    for i, (tag, dev, cur, vds, pol) in enumerate(items):
        p = dev.params
        size = f"{dev.model} L={p['L']:g} W={p['W']:g} nf={int(p.get('NF', 1))}"
        if pol == "n":
            lines += [f"Ir{i} vdd g{i} {cur:.6g}", f"XR{i} g{i} g{i} 0 0 {size}",
                      f"Vd{i} d{i} 0 {vds:.4g} ac 1", f"XD{i} d{i} g{i} 0 0 {size}",
                      f"Cg{i} g{i} 0 1"]
        else:
            lines += [f"Ir{i} g{i} 0 {cur:.6g}", f"XR{i} g{i} g{i} vdd vdd {size}",
                      f"Vd{i} d{i} 0 {corner.vdd_v - vds:.4g} ac 1", f"XD{i} d{i} g{i} vdd vdd {size}",
                      f"Cg{i} g{i} vdd 1"]
        lines.append(f"Hn{i} hn{i} 0 Vd{i} 1")
        dm = f"@m.xd{i}.m{dev.model}"
        saves += [f"{dm}[{k}]" for k in ("gm", "gds", "id", "vdsat")]
        if f_noise:
            # a noise analysis leaves its totals plot current; the spectrum is the one before
            # (10 points a decade from f/10: index 10 is f)
            noise += [f"noise v(hn{i}) Vd{i} dec 10 {f_noise / 10:g} {f_noise * 10:g}",
                      "setplot previous", "let n = onoise_spectrum[10]",
                      f'echo "n{i} $&n" >> noise.txt']
    lines += [".control"] + noise + ["save " + " ".join(saves), "op", "echo > char.txt"]
    lines += [f'echo "{i} $&{s}" >> char.txt' for i in range(len(items))
              for s in saves[4 * i:4 * i + 4]]
    lines += [".endc", ".end"]
    ngspice.run_one(folder, "\n".join(lines) + "\n",
                    expect=["char.txt"] + (["noise.txt"] if f_noise else []))
    vals = [float(l.split()[1]) for l in (Path(folder) / "char.txt").read_text().split("\n")
            if l.strip()]
    nz = ([float(l.split()[1]) for l in (Path(folder) / "noise.txt").read_text().split("\n")
           if l.strip()] if f_noise else [])
    out = {}
    for i, (tag, *_rest) in enumerate(items):
        gm, gds, idd, vdsat = vals[4 * i:4 * i + 4]
        out[tag] = {"gm": gm, "gds": gds, "id": abs(idd), "vdsat": abs(vdsat)}
        if nz:
            out[tag]["in2"] = nz[i] ** 2
    return out


def analyse(corner_name="tt", bench=None, folder=None):
    """Hand-analysis figures at one corner; returns a dict (see the module doc)."""
    from blocks.gmc_int import bench as _bench
    bench = bench or _bench.conditions()
    corner = _corners.pick(corner_name)[0]
    _, devs = subckt(SCHEMATIC, "gmc_int")
    by = {d.name: d for d in devs}
    ra = by["RA"]
    R = degeneration_ohm(ra.model.rsplit("_", 1)[1], ra.params["L"], corner.lib)
    target = bench["gm_target"]
    gm1_need = 1 / (1 / (2 * target) - R) if 2 * target * R < 1 else math.inf
    # the input device across the tune grid, and the rest at the nominal tune current
    grid = list(bench["itune"]["grid_a"])
    items = []
    for k, it in enumerate(grid):
        c = branch_currents(by, it, bench["ibias_a"])
        items.append((f"M1A@{k}", by["M1A"], c["tail"], PLAN["fa"] - PLAN["sa"], "n"))
    folder = Path(folder or BUILD / "gmc_int" / "sizing" / corner.name)
    ch = characterise(corner, items, folder / "m1")
    gm1 = np.array([ch[f"M1A@{k}"]["gm"] for k in range(len(grid))])
    gm_grid = gm1 / (1 + gm1 * R) / 2
    if gm_grid.min() <= target <= gm_grid.max():
        o = np.argsort(gm_grid)
        it = float(np.exp(np.interp(np.log(target), np.log(gm_grid[o]), np.log(np.array(grid)[o]))))
    else:
        it = grid[int(np.argmin(abs(gm_grid - target)))]
    cur = branch_currents(by, it, bench["ibias_a"])
    items = [(n, by[n], cur[key], vds, pol)
             for n, key, vds, pol in _devices(PLAN, corner.vdd_v, bench["vocm_v"])]
    d = characterise(corner, items, folder / "all", f_noise=bench["noise_freq_hz"])
    g1 = d["M1A"]["gm"]
    loop = g1 * R
    gm_half = g1 / (1 + loop)
    ro = {n: 1 / d[n]["gds"] for n in d}
    r_up = d["M5A"]["gm"] * ro["M5A"] * (ro["M3A"] * ro["M6A"] / (ro["M3A"] + ro["M6A"]))
    r_dn = d["M4CA"]["gm"] * ro["M4CA"] * ro["M4A"]
    rout = r_up * r_dn / (r_up + r_dn)
    kt4 = 4 * K_B * (corner.temp_c + 273.15)
    share = loop / (1 + loop)                 # of a current injected at sa, the part M1 carries
    # output noise current of one half: each device's own drain noise (thermal + flicker at
    # the noise frequency) times its current gain to the output, plus the resistor's
    i_n2 = (d["M1A"]["in2"] / (1 + loop) ** 2 + kt4 / R * share ** 2
            + d["M2A"]["in2"] * share ** 2
            + d["M3A"]["in2"] + d["M6A"]["in2"] + d["M4A"]["in2"])
    thermal = kt4 * (GAMMA * g1 / (1 + loop) ** 2 + share ** 2 / R
                     + GAMMA * (d["M2A"]["gm"] * share ** 2 + d["M3A"]["gm"] + d["M6A"]["gm"]
                                + d["M4A"]["gm"]))
    vn = math.sqrt(2 * i_n2) / gm_half
    vn_thermal = math.sqrt(2 * thermal) / gm_half
    vov = 2 * d["M1A"]["id"] / g1
    vid = bench["tone"]["amplitude_vdiff"]
    hd3 = 20 * math.log10((vid / vov) ** 2 / 32 / (1 + loop) ** 3)
    return {"corner": corner.name, "R_deg_ohm": R, "gm1_needed_mS": gm1_need * 1e3,
            "itune_uA": it * 1e6, "gm1_mS": g1 * 1e3, "loop_gain_gm1R": loop,
            "gm": gm_half / 2 * 1e6, "rout_Mohm": rout / 1e6,
            "dc_gain": 20 * math.log10(gm_half * rout), "noise": vn * 1e9,
            "noise_thermal_only": vn_thermal * 1e9, "hd3": hd3,
            "noise_share": {n: (d[n]["in2"] * g) / i_n2 for n, g in
                            (("M1A", 1 / (1 + loop) ** 2), ("M2A", share ** 2), ("M3A", 1),
                             ("M6A", 1), ("M4A", 1))},
            "idd": cur["idd"] * 1e3, "vov_M1_mV": vov * 1e3,
            "branch_uA": {k: v * 1e6 for k, v in cur.items() if k != "idd"}}


ROWS = [("itune_uA", "tuned tail reference", "uA"), ("gm", "transconductance", "uA/V"),
        ("dc_gain", "DC gain", "dB"), ("noise", "input noise at 1 MHz", "nV/rtHz"),
        ("hd3", "HD3, 0.3 V diff", "dBc"), ("idd", "supply current", "mA")]


def report(corner_name="tt"):
    """The hand-analysis table with the simulated figure beside each row."""
    h = analyse(corner_name)
    p = BUILD / "gmc_int" / "measure" / "schematic" / f"{corner_name}.json"
    sim = json.loads(p.read_text()) if p.is_file() else {}
    out = [f"gmc_int hand analysis at {corner_name}: R_deg {h['R_deg_ohm']:.1f} ohm (kit model), "
           f"gm1 {h['gm1_mS']:.2f} mS (needed {h['gm1_needed_mS']:.2f}), gm1*R {h['loop_gain_gm1R']:.2f}, "
           f"Vov(M1) {h['vov_M1_mV']:.0f} mV, Rout {h['rout_Mohm']:.3f} Mohm",
           f"  noise: thermal alone {h['noise_thermal_only']:.1f} nV/rtHz; shares of the output "
           "noise power " + ", ".join(f"{k} {v:.0%}" for k, v in h["noise_share"].items()),
           f"  {'figure':<24}{'unit':<9}{'hand':>10}{'simulated':>11}"]
    for k, name, unit in ROWS:
        s = sim.get(k)
        out.append(f"  {name:<24}{unit:<9}{h[k]:>10.4g}{(f'{s:.4g}' if s is not None else '-'):>11}")
    text = "\n".join(out) + "\n"
    BUILD.joinpath("gmc_int").mkdir(parents=True, exist_ok=True)
    (BUILD / "gmc_int" / f"sizing_{corner_name}.txt").write_text(text)
    (BUILD / "gmc_int" / f"sizing_{corner_name}.json").write_text(json.dumps(h, indent=1) + "\n")
    return text


if __name__ == "__main__":
    import sys
    print(report(sys.argv[1] if len(sys.argv) > 1 else "tt"), end="")
