"""Hand analysis of the front-end Gm-C integrator (full form: loop-held source followers).

The block figures come from textbook formulas; the numbers they take are the kit's own: each
resistor from the res_high_po model equation and its parameters (read from the kit's library
files), each transistor's gm, gds and drain-current noise from a one-run ngspice
characterisation of that transistor alone at its branch current and planned drain voltage
(gm/Id method), the mismatch coefficients from the kit's models_global.spice. No block-level
simulation enters. ``python -m blocks.gmc_int.sizing`` prints each figure beside the value the
benches simulated (build/gmc_int/measure/schematic/<corner>.json).

Half circuit A (B mirrors it; a single-side current i at an output is a circulating i/2):
  M1A follows inp at sa with a constant current I1 (MP1A); the loop (MAA, Miller CCA) moves the
  gate of M2A so that sa = inp - Vgs1. The network between sa and sb (RA + RB in parallel with
  the switched trim segments) then carries i = vid G, supplied by M2A into the fold node fa:
  gm = G                                           (circulating current per differential volt)
  T(f) = gm1 / (2 pi f Cc) * gm2 / (gm2 + gm1 + G)  local loop gain above its dominant pole
  M2A bias I2 = I_tail - I1; modulation m2 = gm A / I2; fold cascode m_c = gm A / I_sink
  Rout = [gm_c ro_c ro_F] || [gm_nc ro_nc (ro_N || ro_NV)]      (M2A's drain is loop-held)
  A_dc = gm * 2 Rout                                             (differential)
  v_n^2 = 2 in2(M1)/gm1^2 + 4kT/G + sum over tail, fold top, sinks, MP1 of 2 in2 / (2 gm)^2
          + the pad and mux path                                   (input-referred, 1 MHz)
  sigma(Vos)^2 = 2 sigma_Vt(M1)^2 + sum over the same sources of 2 (gm_k sigma_Vt,k / 2 gm)^2,
          sigma_Vt = A_Vt / sqrt(W L) (Pelgrom; A_Vt = the kit's sw_mm_vth0_<model>)
  idd = every branch that starts at vdd, from the mirror ratios of the netlist
  headroom at the signal peaks (``headroom``): sa = vcm - Vgs1, ya = sa + Vgs2 (body effect);
          at the positive peak ya_hi = sa + 0.15 V + Vgs2(I2 + i_pk), loop amplifier margin
          VDD - ya_hi - Vdsat(MAA); at the negative peak tail margin sa - 0.15 V - Vdsat(MTA)
"""
import functools
import json
import math
import re
from pathlib import Path

from kiln.bench import hand_main, hand_report, read_measure
from kiln import BUILD, corners as _corners, kit, ngspice
from kiln.netlist import subckt

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE / "gmc_int.spice"
K_B = 1.380649e-23
IBIAS = 25e-6          # the bias reference current (bench.yaml's ibias_a)
# planned node voltages at the typical corner (V): the drain voltages each device is
# characterised at. sa: input common mode 1.27 V less Vgs1; xa: VDD less Vsg of the loop
# amplifier; fa: set by the fold cascode's bias; ka: set by the sink cascode's bias.
PLAN = {"sa": 0.55, "xa": 1.29, "fa": 1.38, "ka": 0.34, "out": 0.80, "cmx": 0.9}
SIGNAL_VPK = 0.3       # differential peak input (the HD3 row)


@functools.lru_cache(maxsize=None)
def _lib_text(*parts):
    return (kit.pdk_dir() / "libs.tech/combined" / Path(*parts)).read_text()


def degeneration_ohm(width, l_um, corner="tt", temp_c=None):
    """Resistance of sky130_fd_pr__res_high_po_<width> of body length ``l_um`` from the kit's
    model equation: R = rhead_ps / (weff + 0.1558) + rsh (l + dl) / weff, its parameters read
    from models_resistors.spice and parameters_res_{nom,high,low}.spice (hh/ll corners); with
    ``temp_c`` the body scaled by 1 + tc1 dT + tc2 dT^2 (the kit's body coefficients, tnom)."""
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
    body_r = rsh * (l_um + dl) / w
    if temp_c is not None:
        g = _lib_text("continuous", "models_resistors.spice") + _lib_text("continuous", "models_global.spice") \
            + _lib_text("continuous", f"parameters_res_{which}.spice")
        num = lambda k: float(re.search(rf"{k}\s*=\s*([-\d.eE+]+)", g).group(1))
        tnom = float(re.search(r"rbody_model r.*?tnom\s*=\s*([\d.]+)", body, re.S).group(1))
        dt = temp_c - tnom
        body_r *= 1 + num("tc1sky130_fd_pr__res_generic_pobody") * dt + num("tc2sky130_fd_pr__res_generic_pobody") * dt * dt
    return rhead / (w + dwh) + body_r


def mim_farad(w, l, corner="tt"):
    """Capacitance of sky130_fd_pr__cap_mim_m3_1 w x l um from the kit's model: ca (w+dw)(l+dw),
    ca and dw read from parameters_cap_{nom,high,low}.spice."""
    which = {"hh": "high", "ll": "low"}.get(corner, "nom")
    par = _lib_text("continuous", f"parameters_cap_{which}.spice")
    num = lambda k: re.search(rf"{k}\s*=\s*\{{([-\d.eE+]+)\+corner_factor\*([-\d.eE+]+)\}}", par)
    ca, dw = (float(m.group(1)) + float(m.group(2)) for m in (num("sw_cap_mim_ca"), num("sw_cap_mim_dw")))
    return ca * (w + dw * 1e6) * (l + dw * 1e6)


def avt(model):
    """Pelgrom coefficient of a model's threshold (V um): the kit's sw_mm_vth0_<model>."""
    text = _lib_text("continuous", "models_global.spice")
    m = re.search(rf"sw_mm_vth0_{re.escape(model)}\s*=\s*([\d.eE+-]+)", text)
    if not m:
        raise ValueError(f"models_global.spice has no sw_mm_vth0_{model}")
    return float(m.group(1))


def _wl(dev):
    return dev.params["W"] / dev.params["L"]


def branch_currents(by, ibias=IBIAS):
    """Branch currents (A) from the mirror ratios of the netlist (W/L over the reference's),
    and the supply current (the bench sources ibias from vdd too)."""
    r = lambda out, ref: _wl(by[out]) / _wl(by[ref])
    i_pb = ibias * r("MB1", "MB0")                       # into the diode MPB
    c = {"I1": i_pb * r("MP1A", "MPB"),                 # follower feed
         "tail": i_pb * r("MPT", "MPB") * r("MTA", "MT0"),
         "cs": ibias * r("MSA", "MB0"),                  # loop amplifier
         "fold": ibias * r("MB5", "MB0") * r("MFA", "MPF"),
         "sink_fix": i_pb * r("MPS", "MPB") * r("MNA", "MNS"),
         "cmfb_tail": ibias * r("MCT1", "MB0")}
    c["I2"] = c["tail"] - c["I1"]                        # M2A's bias
    c["sink"] = c["fold"] - c["I2"]                      # the fold cascode's current
    c["sink_cm"] = c["sink"] - c["sink_fix"]             # the CMFB's share at balance
    c["cmfb_half"] = c["cmfb_tail"] / 2                  # each CMFB pair device at balance
    # every branch from vdd: the references (ibias itself, MPB, MPC, MPN, MPF, MPS, MPT), the
    # followers' feeds, the loop amplifiers, the fold tops, the CMFB tails (through MCX, MCY)
    # and MCX2 (a copy of cmx: half of both CMFB tails at balance)
    refs = ibias + i_pb + ibias * r("MB2", "MB0") + i_pb * r("MPN", "MPB") \
        + ibias * r("MB5", "MB0") + i_pb * r("MPS", "MPB") + i_pb * r("MPT", "MPB")
    c["idd"] = refs + 2 * (c["I1"] + c["cs"] + c["fold"] + c["cmfb_tail"]) + c["cmfb_tail"]
    return c


# The noise budget's groups: each group's schematic instances (names without the X; a name
# ending in "*" stands for its numbered units, e.g. RTA* = RTA1, RTA2, ...). The hand budget
# (``analyse``: noise_nV) and the bench's measured breakdown (bench.noise_breakdown: ngspice's
# per-device contributions, both halves, input-referred) use the same groups; what no group
# names (loop amplifiers, injectors, cascodes, CMFB, bias) is "other". "pad and mux" is the
# path in front (its instances are outside the integrator: bench names XPADP, XPADN, XMUX).
NOISE_GROUPS = {
    "M1 input followers": ("M1A", "M1B"),
    "MT tails": ("MTA", "MTB", "RTA*", "RTB*"),
    "MF fold tops": ("MFA", "MFB", "RFA*", "RFB*"),
    "MN fixed sinks": ("MNA", "MNB", "RNA*", "RNB*"),
    "MNV CMFB sinks": ("MNVA", "MNVB", "RVA*", "RVB*"),
    "MP1 follower feeds": ("MP1A", "MP1B", "RPA*", "RPB*"),
    "degeneration network and trim": ("RA*", "RB*", "R0A", "R0B", "R1A", "R1B", "R2A", "R2B",
                                      "R3A", "R3B", "R4A", "R4B", "S0", "S1", "S2", "S3", "S4"),
}
PATH_GROUP = "pad and mux"
OTHER_GROUP = "other"


def noise_group(instance):
    """The noise group of schematic instance ``instance`` (without the X; case ignored)."""
    name = instance.upper()
    for group, members in NOISE_GROUPS.items():
        for m in members:
            if name == m or (m.endswith("*") and name.startswith(m[:-1])
                             and name[len(m) - 1:].isdigit()):
                return group
    return OTHER_GROUP


# the operating-point parameters characterise() reads of each device
CHAR = ("gm", "gds", "id", "vdsat", "cgd", "vgs", "cdd", "capbd", "cgg")


# device, current key, |Vds| (V), polarity
def _devices(plan, vdd):
    return [("M1A", "I1", plan["xa"] - plan["sa"], "n"),
            ("M2A", "I2", plan["fa"] - plan["sa"], "n"),
            ("MAA", "cs", vdd - plan["out"] - 0.2, "p"),
            ("MTA", "tail", plan["sa"], "n"),
            ("MP1A", "I1", vdd - plan["xa"], "p"),
            ("MFA", "fold", vdd - plan["fa"], "p"),
            ("MCA", "sink", plan["fa"] - plan["out"], "p"),
            ("MNCA", "sink", plan["out"] - plan["ka"], "n"),
            ("MNA", "sink_fix", plan["ka"], "n"),
            ("MNVA", "sink_cm", plan["ka"], "n"),
            ("MC1A", "cmfb_half", vdd - plan["cmx"], "n")]


def characterise(corner, items, folder, f_noise=None):
    """One ngspice run: each (tag, device, current, |Vds|, polarity[, Vs]) alone; return
    {tag: {gm, gds, id, vdsat, cgd, vgs[, in2]}} from the device's own operating-point
    parameters and, with ``f_noise``, its drain-current noise density in2 (A^2/Hz: thermal and
    flicker, from the kit model) at that frequency, its gate held by a 1 F capacitor. ``Vs``
    (nfet only, default 0): the source potential over the body at vss, for a device whose
    source rides above ground (the current injector M2 on sa): its Vgs then carries the body
    effect. ``vgs`` is |Vgs| (V)."""
    lines = [f"* gmc_int sizing: device characterisation, corner {corner.name}",
             f'.lib "{kit.spice_lib()}" {corner.lib}', f".temp {corner.temp_c}",
             f"Vdd vdd 0 {corner.vdd_v}"]
    saves, noise = [], []
    for i, (tag, dev, cur, vds, pol, *vs) in enumerate(items):
        p = dev.params
        size = f"{dev.model} L={p['L']:g} W={p['W']:g} nf={int(p.get('NF', 1))}"
        vs = float(vs[0]) if vs else 0.0
        if pol == "n" and vs:
            lines += [f"Vs{i} s{i} 0 {vs:.4g}", f"Ir{i} vdd g{i} {cur:.6g}",
                      f"XR{i} g{i} g{i} s{i} 0 {size}", f"Vd{i} d{i} 0 {vs + vds:.4g} ac 1",
                      f"XD{i} d{i} g{i} s{i} 0 {size}", f"Cg{i} g{i} 0 1"]
        elif pol == "n":
            lines += [f"Ir{i} vdd g{i} {cur:.6g}", f"XR{i} g{i} g{i} 0 0 {size}",
                      f"Vd{i} d{i} 0 {vds:.4g} ac 1", f"XD{i} d{i} g{i} 0 0 {size}",
                      f"Cg{i} g{i} 0 1"]
        else:
            lines += [f"Ir{i} g{i} 0 {cur:.6g}", f"XR{i} g{i} g{i} vdd vdd {size}",
                      f"Vd{i} d{i} 0 {corner.vdd_v - vds:.4g} ac 1", f"XD{i} d{i} g{i} vdd vdd {size}",
                      f"Cg{i} g{i} vdd 1"]
        lines.append(f"Hn{i} hn{i} 0 Vd{i} 1")
        dm = f"@m.xd{i}.m{dev.model}"
        saves += [f"{dm}[{k}]" for k in CHAR]
        if f_noise:
            noise += [f"noise v(hn{i}) Vd{i} dec 10 {f_noise / 10:g} {f_noise * 10:g}",
                      "setplot previous", "let n = onoise_spectrum[10]",
                      f'echo "n{i} $&n" >> noise.txt']
    lines += [".control"] + noise + ["save " + " ".join(saves), "op", "echo > char.txt"]
    k = len(CHAR)
    lines += [f'echo "{i} $&{s}" >> char.txt' for i in range(len(items))
              for s in saves[k * i:k * i + k]]
    lines += [".endc", ".end"]
    ngspice.run_one(folder, "\n".join(lines) + "\n",
                    expect=["char.txt"] + (["noise.txt"] if f_noise else []))
    vals = [float(l.split()[1]) for l in (Path(folder) / "char.txt").read_text().split("\n")
            if l.strip()]
    nz = ([float(l.split()[1]) for l in (Path(folder) / "noise.txt").read_text().split("\n")
           if l.strip()] if f_noise else [])
    out = {}
    for i, (tag, *_rest) in enumerate(items):
        gm, gds, idd, vdsat, cgd, vgs, cdd, capbd, cgg = vals[k * i:k * i + k]
        out[tag] = {"gm": gm, "gds": gds, "id": abs(idd), "vdsat": abs(vdsat), "cgd": abs(cgd),
                    "vgs": abs(vgs), "c_drain": abs(cdd) + abs(capbd), "cgg": abs(cgg)}
        if nz:
            out[tag]["in2"] = nz[i] ** 2
    return out


def units_ohm(by, name, r):
    """Resistance of degeneration resistor ``name`` (RA or RB): its unit segments ``name1``,
    ``name2``, ... in parallel, each ``r(device)`` ohm."""
    units = [d for n, d in by.items() if n.startswith(name) and n[len(name):].isdigit()]
    if not units:
        raise ValueError(f"{SCHEMATIC}: no unit segments {name}1, {name}2, ... of {name}")
    return 1 / sum(1 / r(d) for d in units)


def headroom(corner, by, cur, G, vcm, vgs1, folder):
    """Headroom (V) of the two devices the signal peaks squeeze between the rails, at one
    corner (its supply and models). The follower puts sa at vcm - Vgs1 and swings it by half
    the differential peak; the current injector M2 then carries I2 + i_pk at the positive
    peak, so the loop amplifier's output must rise to ya = sa_hi + Vgs2(I2 + i_pk) (with
    M2's body effect: its source is sa, its body vss). Margins (Vds - Vdsat):
      loop amplifier MAA at the positive peak:  VDD - ya_hi - Vdsat(MAA at its bias)
      tail MTA at the negative peak:            sa_lo - Vdsat(MTA at the tail current)
    A loop amplifier driven to its triode edge loses gain just where M2 needs the most drive:
    its gate (the follower's drain xa) then moves nonlinearly, and the charging current of
    the Miller and gate capacitances on xa is taken from M1, whose current the loop was to
    hold (the transient HD3 at ss_hot_low, 1.71 V, falls off a cliff as this margin goes).
    Returns sa0, ya0 (quiescent), sa_hi, ya_hi, sa_lo and the two margins."""
    i_pk = G * SIGNAL_VPK
    sa0 = vcm - vgs1
    hi, lo = sa0 + SIGNAL_VPK / 2, sa0 - SIGNAL_VPK / 2
    d = characterise(corner, [("M2_0", by["M2A"], cur["I2"], PLAN["fa"] - sa0, "n", sa0),
                              ("M2_pk", by["M2A"], cur["I2"] + i_pk, PLAN["fa"] - hi, "n", hi),
                              ("MTA_lo", by["MTA"], cur["tail"], lo, "n")], Path(folder) / "m2")
    ya0, ya_hi = sa0 + d["M2_0"]["vgs"], hi + d["M2_pk"]["vgs"]
    maa = characterise(corner, [("MAA_pk", by["MAA"], cur["cs"], corner.vdd_v - ya_hi, "p")],
                       Path(folder) / "maa")["MAA_pk"]
    return {"sa0": sa0, "ya0": ya0, "sa_hi": hi, "ya_hi": ya_hi, "sa_lo": lo,
            "maa_margin": corner.vdd_v - ya_hi - maa["vdsat"],
            "mta_margin": lo - d["MTA_lo"]["vdsat"]}


def network(by, corner="tt", code=None, r_switch=None, temp_c=None):
    """Differential conductance (S) between sa and sb of RA + RB (each its parallel units) and
    the trim segments whose switch is on (``code``: int; None = every code: returns {code: G}).
    A segment is its two res_high_po halves plus the switch's on-resistance ``r_switch``
    ({name: ohm}, default 0)."""
    r = lambda d: degeneration_ohm(d.model.rsplit("_", 1)[1], d.params["L"], corner, temp_c)
    g_main = 1 / (units_ohm(by, "RA", r) + units_ohm(by, "RB", r))
    segs = []
    for k in range(5):
        rs = (r_switch or {}).get(f"S{k}", 0.0)
        segs.append(1 / (r(by[f"R{k}A"]) + r(by[f"R{k}B"]) + rs))
    g = lambda c: g_main + sum(s for k, s in enumerate(segs) if (c >> k) & 1)
    return g(code) if code is not None else {c: g(c) for c in range(32)}


def _path_noise2(corner, by_pad=None):
    """Thermal noise (V^2/Hz, differential) of the path in front: the pads' series resistors
    (two res_high_po_5p73 in parallel a side) and the mux's conducting switch (its on-
    resistance, read from the mux's hand analysis)."""
    _, pads = subckt(HERE.parent / "pad" / "pad.spice", "pad_ana")
    rs = [degeneration_ohm(d.model.rsplit("_", 1)[1], d.params["L"], corner.lib)
          for d in pads if d.model.startswith("sky130_fd_pr__res_high_po")]
    r_pad = 1 / sum(1 / x for x in rs)
    kt4 = 4 * K_B * (corner.temp_c + 273.15)
    return 2 * kt4 * r_pad, r_pad


# The integrating capacitance the loop needs (Table I's C1 rescaled to 120 MHz, kiln.coeffs)
C1_TARGET_F = 7.30e-12
# The layout's share of the outputs' capacitance (wiring and the MiM plates' parasitics), which
# no schematic holds: the extracted c_int less the schematic's at tt, both from `make` (the bench's
# meas deck) at commit fb089af: 7.292 - 6.644 pF with the 26.5 um MiM (0.756 pF with the 30 um
# MiM before it, the same AC measurement run on that layout outside the flow). An allowance the
# MiM size is cut by.
C_LAYOUT_F = 0.65e-12


def integrating_capacitance(by, d, corner="tt"):
    """The differential capacitance the outputs integrate on (F), by part: the four MiM (two
    antiparallel halves, all four between outp and outn), half of each output's capacitance
    to ground (the CMFB MiM CXP, CXN; the drains of the fold cascode MCA and the sink cascode
    MNCA: the characterised cdd + capbd; the gate of the CMFB pair device on it, MC1A: its
    cgg), and the layout's allowance C_LAYOUT_F. ``d``: the
    characterisation (``characterise``)."""
    mim = sum(mim_farad(by[n].params["W"], by[n].params["L"], corner) for n in ("C1A", "C1B", "C2A", "C2B"))
    cx = mim_farad(by["CXP"].params["W"], by["CXP"].params["L"], corner) / 2
    dev = (d["MCA"]["c_drain"] + d["MNCA"]["c_drain"]) / 2
    gate = d["MC1A"]["cgg"] / 2
    return {"mim": mim, "cmfb_mim": cx, "drains": dev, "cmfb_gate": gate, "layout": C_LAYOUT_F,
            "total": mim + cx + dev + gate + C_LAYOUT_F}


def mim_side_um(target_f, rest_f, corner="tt"):
    """The side (um, on the 0.01 um grid, at or above the exact root) of four square MiM that,
    beside ``rest_f`` (F: everything else on the outputs), make ``target_f``."""
    lo, hi = 1.0, 30.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if 4 * mim_farad(mid, mid, corner) + rest_f < target_f:
            lo = mid
        else:
            hi = mid
    return math.ceil(round(hi * 100, 6)) / 100


def analyse(corner_name="tt", folder=None):
    """Hand-analysis figures at one corner; returns a dict (see the module doc)."""
    from blocks.gmc_int import bench as _bench
    cond = _bench.conditions()
    corner = _corners.pick(corner_name)[0]
    _, devs = subckt(SCHEMATIC, "gmc_int")
    by = {d.name: d for d in devs}
    cur = branch_currents(by, cond["ibias_a"])
    folder = Path(folder or BUILD / "gmc_int" / "sizing" / corner.name)
    items = [(n, by[n], cur[key], vds, pol) for n, key, vds, pol in _devices(PLAN, corner.vdd_v)]
    d = characterise(corner, items, folder, f_noise=cond["noise_freq_hz"])
    target = cond["gm_target"]
    table = network(by, corner.lib, temp_c=corner.temp_c)
    code = min(table, key=lambda c: abs(table[c] - target))
    G = table[code]
    gm1, gm2 = d["M1A"]["gm"], d["M2A"]["gm"]
    # Miller capacitance: the MiM (the kit's model: ca (w + dw)(l + dw)) and the loop
    # amplifier's own gate-drain capacitance, which sits across the same two nodes
    cc = mim_farad(by["CCA"].params["W"], by["CCA"].params["L"], corner.lib) + d["MAA"]["cgd"]
    alpha = gm2 / (gm2 + gm1 + G)

    def loop(f):
        return gm1 / (2 * math.pi * f * cc) * alpha

    ro = {n: 1 / d[n]["gds"] for n in d}
    r_up = d["MCA"]["gm"] * ro["MCA"] * ro["MFA"]
    r_dn = d["MNCA"]["gm"] * ro["MNCA"] * (ro["MNA"] * ro["MNVA"] / (ro["MNA"] + ro["MNVA"]))
    rout = r_up * r_dn / (r_up + r_dn)
    kt4 = 4 * K_B * (corner.temp_c + 273.15)
    path2, r_pad = _path_noise2(corner)
    # input-referred noise power of each source (differential, both halves)
    src = {"M1 (input followers)": 2 * d["M1A"]["in2"] / gm1 ** 2,
           "degeneration network": kt4 / G,
           "pad + mux path": path2}
    for name, key in (("MT tails", "MTA"), ("MF fold tops", "MFA"), ("MN sinks", "MNA"),
                      ("MNV CMFB sinks", "MNVA"), ("MP1 follower feeds", "MP1A")):
        src[name] = 2 * d[key]["in2"] / (2 * G) ** 2
    vn = math.sqrt(sum(src.values()))
    # offset: Pelgrom, sources referred to the input like their noise
    sig = lambda n: avt(by[n].model) / math.sqrt(by[n].params["W"] * by[n].params["L"])
    off = {"M1 (input followers)": 2 * sig("M1A") ** 2}
    for name, key in (("MT tails", "MTA"), ("MF fold tops", "MFA"), ("MN sinks", "MNA"),
                      ("MNV CMFB sinks", "MNVA"), ("MP1 follower feeds", "MP1A")):
        off[name] = 2 * (d[key]["gm"] * sig(key) / (2 * G)) ** 2
    cint = integrating_capacitance(by, d, corner.lib)
    i_pk = G * SIGNAL_VPK
    peak = headroom(corner, by, cur, G, cond["vcm_in_v"], d["M1A"]["vgs"], folder / "peak")
    return {"corner": corner.name, "code": code, "gm": G * 1e6,
            "R_main_ohm": 1 / table[0],
            "R_pad_ohm": r_pad, "gm_code_0": table[0] * 1e6, "gm_code_top": table[31] * 1e6,
            "gm1_mS": gm1 * 1e3, "gm2_mS": gm2 * 1e3, "cc_pF": cc * 1e12,
            "loop_1MHz_db": 20 * math.log10(loop(1e6)), "loop_3MHz_db": 20 * math.log10(loop(3e6)),
            "loop_fu_MHz": gm1 * alpha / (2 * math.pi * cc) / 1e6,
            "signal_peak_uA": i_pk * 1e6, "m_M2": i_pk / cur["I2"], "m_cascode": i_pk / cur["sink"],
            "rout_Mohm": rout / 1e6, "dc_gain": 20 * math.log10(G * 2 * rout),
            "noise": vn * 1e9,
            "noise_share": {k: v / vn ** 2 for k, v in src.items()},
            "noise_nV": {k: math.sqrt(v) * 1e9 for k, v in src.items()},
            "offset_sigma": math.sqrt(sum(off.values())) * 1e3,
            "offset_mV": {k: math.sqrt(v) * 1e3 for k, v in off.items()},
            "idd": cur["idd"] * 1e3,
            "c_int": cint["total"] * 1e12, "c_int_pF": {k: v * 1e12 for k, v in cint.items()},
            "mim_side_um": mim_side_um(C1_TARGET_F, cint["total"] - cint["mim"], corner.lib),
            "headroom_V": peak,
            "branch_uA": {k: v * 1e6 for k, v in cur.items() if k != "idd"}}


def spread():
    """The degeneration network over all seven corners of the corner list (resistor section
    and temperature): R between sa and sb at code 0, the gm range of the codes, and the code
    nearest the target: the tune range must cover the spread."""
    from blocks.gmc_int import bench as _bench
    target = _bench.conditions()["gm_target"]
    _, devs = subckt(SCHEMATIC, "gmc_int")
    by = {d.name: d for d in devs}
    table, _ = _corners.load()
    out = {}
    for c in table.values():
        g = network(by, c.lib, temp_c=c.temp_c)
        code = min(g, key=lambda k: abs(g[k] - target))
        out[c.name] = {"R_ohm": 1 / g[0], "gm_lo": g[0] * 1e6, "gm_hi": g[31] * 1e6, "code": code}
    return out


ROWS = [("code", "tune code", "-"), ("gm", "transconductance", "uA/V"),
        ("dc_gain", "DC gain", "dB"), ("noise", "input noise at 1 MHz", "nV/rtHz"),
        ("offset_sigma", "offset sigma (Pelgrom)", "mV"), ("idd", "supply current", "mA")]


def report(corner_name="tt"):
    """The hand-analysis table with the simulated figure beside each row."""
    h = analyse(corner_name)
    sim = read_measure("gmc_int", "schematic", corner_name)
    b = h["branch_uA"]
    pk = h["headroom_V"]
    out = [f"gmc_int hand analysis at {corner_name}: network R (code 0) {h['R_main_ohm']:.0f} ohm, "
           f"gm range {h['gm_code_0']:.0f}..{h['gm_code_top']:.0f} uA/V over the codes; "
           f"pad series R {h['R_pad_ohm']:.0f} ohm",
           f"  branches (uA): I1 {b['I1']:.0f}, tail {b['tail']:.0f}, M2 {b['I2']:.0f}, fold "
           f"{b['fold']:.0f}, sink {b['sink']:.0f} (CMFB share {b['sink_cm']:.0f}), loop amp {b['cs']:.0f}",
           f"  loop: gm1 {h['gm1_mS']:.2f} mS, gm2 {h['gm2_mS']:.2f} mS, Cc {h['cc_pF']:.2f} pF; "
           f"T(1 MHz) {h['loop_1MHz_db']:.1f} dB (sim {sim.get('t1_a_db', float('nan')):.1f}), T(3 MHz) {h['loop_3MHz_db']:.1f} dB "
           f"(sim {sim.get('t3_a_db', float('nan')):.1f}), fu {h['loop_fu_MHz']:.0f} MHz "
           f"(sim {sim.get('fu_a_mhz') or float('nan'):.0f})",
           f"  headroom at the signal peaks (VDD {_corners.pick(corner_name)[0].vdd_v:g} V): "
           f"sa {pk['sa0']:.3f} V (sim {sim.get('op_sa', float('nan')):.3f}), ya {pk['ya0']:.3f} V "
           f"(sim {sim.get('op_ya', float('nan')):.3f}); at +peak ya {pk['ya_hi']:.3f} V, loop amplifier "
           f"margin {pk['maa_margin'] * 1e3:.0f} mV; at -peak sa {pk['sa_lo']:.3f} V, tail margin "
           f"{pk['mta_margin'] * 1e3:.0f} mV",
           f"  modulation: peak signal {h['signal_peak_uA']:.0f} uA = {h['m_M2']:.2f} of M2's bias, "
           f"{h['m_cascode']:.2f} of the fold cascode's; Rout {h['rout_Mohm']:.2f} Mohm a side",
           f"  integrating capacitance {h['c_int']:.3f} pF (sim {sim.get('c_int', float('nan')):.3f}, schematic: "
           "no wiring): " + ", ".join(f"{k} {v:.3f}" for k, v in h["c_int_pF"].items() if k != "total")
           + f"; four MiM of {h['mim_side_um']:g} um make it {C1_TARGET_F * 1e12:g} pF",
           "  noise budget (nV/rtHz, input): " + ", ".join(
               f"{k} {v:.1f}" for k, v in sorted(h["noise_nV"].items(), key=lambda t: -t[1])),
           "  offset budget (mV sigma): " + ", ".join(
               f"{k} {v:.2f}" for k, v in sorted(h["offset_mV"].items(), key=lambda t: -t[1])),
]
    sp = spread()
    r0 = [v["R_ohm"] for v in sp.values()]
    out.append(f"  resistor spread over the {len(sp)} corners: network R (code 0) {min(r0):.0f}.."
               f"{max(r0):.0f} ohm ({(max(r0) / min(r0) - 1) * 100:.0f} %); nearest codes " +
               ", ".join(f"{k} {v['code']}" for k, v in sp.items()))
    text = hand_report(out, ROWS, h, sim)
    BUILD.joinpath("gmc_int").mkdir(parents=True, exist_ok=True)
    (BUILD / "gmc_int" / f"sizing_{corner_name}.txt").write_text(text)
    (BUILD / "gmc_int" / f"sizing_{corner_name}.json").write_text(json.dumps(h, indent=1) + "\n")
    return text


if __name__ == "__main__":
    hand_main(report)
