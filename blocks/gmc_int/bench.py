"""Benches of the front-end Gm-C integrator, run by spicelib in batch ngspice.

Every deck drives one instance (XS) whose outputs are held at VOCM by ideal sources Vsp, Vsn:
the integrator's output current is read in those sources, so no figure depends on where a
free-running integrator's output offset parks it. The circulating output current per
differential input volt is ``(i(Vsn) - i(Vsp)) / 2``.

Decks, per corner and view (schematic netlist or extracted netlist):
  tune  sweeps the tail reference current over the grid of bench.yaml and reads gm at each
        point; the tuned current is interpolated (log-log) to the target gm of spec.yaml.
  meas  at the tuned current: supply current and output current at zero input (op; the
        input-referred offset is that current over gm), gm at 1 MHz and at 1 Hz (ac), the
        differential output conductance (ac at 1 Hz, the outputs driven instead of the
        input), so DC gain = gm / gout; input-referred noise at 1 MHz (noise, the output
        current read by a bench-only CCVS); and a DC sweep of the input over +-0.3 V from
        which the quasi-static HD3 is taken (FFT of the swept curve sampled on a sine).
  hd3   (schematic view) HD3 of the output current in a transient with the coherent 1 MHz,
        0.3 V tone of tests/fixtures/test_tone.yaml.
  mc    offset Monte Carlo (corner file's monte_carlo: lib tt_mm, seeds first_seed..): per
        seed ``setseed; mc_source; op; ac`` in one run per worker; offset = i_out / gm.

HD3 of the extracted view is the quasi-static figure: its transient takes about ten minutes a
corner on the extracted netlist (thousands of parasitic nodes, timestep control), the
schematic's a few seconds. On the schematic the two differ by 0.2 to 2.5 dB over the CI
corners (the transient converged: 4x finer steps and 10x tighter reltol move it 0.01 dB), so
the quasi-static figure is an estimate good to 3 dB, which tests/test_bench.py holds. Once the
pad and mux (diode junction capacitance) stand in front, the transient must be the figure of
record for every view.
"""
import json
import math
from pathlib import Path

import numpy as np
from kiln import BUILD, FIXTURES, corners as _corners, kit, load_yaml, ngspice
from kiln import spec as _spec
from kiln.signal import harmonic_dbc

HERE = Path(__file__).resolve().parent
BLOCK = "gmc_int"
SCHEMATIC = HERE / "gmc_int.spice"


def conditions():
    """bench.yaml plus the tone fixture and the gm target of spec.yaml."""
    cond = load_yaml(HERE / "bench.yaml")
    cond["tone"] = load_yaml(FIXTURES / "test_tone.yaml")["transistor"]
    rows = {r.id: r for r in _spec.load(HERE / "spec.yaml").rows}
    cond["gm_target"] = rows["gm"].typ * 1e-6
    lo, hi = cond["itune"]["range_a"]
    cond["itune"]["grid_a"] = [float(x) for x in np.geomspace(lo, hi, int(cond["itune"]["points"]))]
    return cond


def _head(lib, corner, dut, cond, it):
    return f"""* {BLOCK} bench, corner {corner.name}, model section {lib}
.lib "{kit.spice_lib()}" {lib}
.include "{dut}"
.temp {corner.temp_c}
.param vdd={corner.vdd_v} vcmi={cond['vcm_in_v']} vocm={cond['vocm_v']} ib={cond['ibias_a']} it={it}
Vdd vdd 0 {{vdd}}
Iib vdd ibias {{ib}}
Iit vdd itune {{it}}
Vocm vocm 0 {{vocm}}
Vcmi cmi 0 {{vcmi}}
Ep inp cmi vd 0 0.5
En inn cmi vd 0 -0.5
XS vdd 0 inp inn osp osn vocm ibias itune {BLOCK}
* outputs held at VOCM; their currents are the integrator's output current
Vsp osp 0 dc {{vocm}} ac 0
Vsn osn 0 dc {{vocm}} ac 0
* bench-only readout of the circulating output current (i(Vsn) - i(Vsp)) / 2 as a voltage
Hn1 nn1 0 Vsn 0.5
Hn2 iod nn1 Vsp -0.5
"""


def _ac_drive(inp, out):
    """alter lines: ac magnitude ``inp`` on the differential input, ``out`` in antiphase on
    the two output holding sources."""
    return "\n".join([f"alter @vd[acmag]={inp}", f"alter @vsp[acmag]={out}",
                      f"alter @vsn[acmag]={out}", "alter @vsn[acphase]=180"])


def tune_deck(corner, dut, cond):
    grid = " ".join(f"{x:.4g}" for x in cond["itune"]["grid_a"])
    f = cond["gm_freq_hz"]
    return _head(corner.lib, corner, dut, cond, cond["itune"]["grid_a"][0]) + f"""Vd vd 0 dc 0 ac 1
.control
save i(vsn) i(vsp)
foreach itv {grid}
  alter iit dc=$itv
  ac lin 1 {f} {f}
  let gm = real(i(vsn) - i(vsp)) / 2
  echo "$itv $&gm" >> tune.txt
  destroy all
end
.endc
.end
"""


def meas_deck(corner, dut, cond, it):
    """Supply current, offset current, gm, output conductance, noise, DC transfer curve."""
    fg, fdc, fn = cond["gm_freq_hz"], cond["dc_gain_freq_hz"], cond["noise_freq_hz"]
    amp = cond["tone"]["amplitude_vdiff"]
    step = 2 * amp / cond["qs_hd3"]["sweep_points"]
    return _head(corner.lib, corner, dut, cond, it) + f"""Vd vd 0 dc 0 ac 1
.control
* noise first: a save list would leave the noise analysis nothing to write
noise v(iod) vd dec 10 {fn / 10:.6g} {fn * 10:.6g}
setplot previous
* spectrum plot: 10 points a decade from fn/10, so index 10 is fn
let vn = inoise_spectrum[10]
echo "noise_vrthz $&vn" > meas.txt
save i(vsn) i(vsp) i(vdd)
op
let idd = -i(vdd)
let iout0 = (i(vsn) - i(vsp)) / 2
echo "idd $&idd" >> meas.txt
echo "iout0 $&iout0" >> meas.txt
ac lin 1 {fg} {fg}
let gm = real(i(vsn) - i(vsp)) / 2
echo "gm $&gm" >> meas.txt
ac lin 1 {fdc} {fdc}
let gm = real(i(vsn) - i(vsp)) / 2
echo "gm_dc $&gm" >> meas.txt
* output conductance: input ac off, outputs driven +-0.5 V ac (1 V differential)
{_ac_drive(inp=0, out=0.5)}
ac lin 1 {fdc} {fdc}
let go = real(i(vsp) - i(vsn)) / 2
echo "gout $&go" >> meas.txt
{_ac_drive(inp=1, out=0)}
dc vd {-amp:.6g} {amp + step / 2:.6g} {step:.6g}
let iout = (i(vsn) - i(vsp)) / 2
wrdata dc.txt iout
.endc
.end
"""


def hd3_deck(corner, dut, cond, it):
    """HD3 of the output current: the coherent 1 MHz tone, transient."""
    tone = cond["tone"]
    f0 = tone["f_hz"]
    periods = tone["periods_settle"] + tone["periods_record"]
    step = 1 / (f0 * cond["tran"]["samples_per_period"])
    return _head(corner.lib, corner, dut, cond, it) + f"""Vd vd 0 dc 0 sin(0 {tone['amplitude_vdiff']} {f0})
.options reltol={cond['tran']['reltol']}
.control
save i(vsn) i(vsp)
tran {step:.6g} {periods / f0:.6g} 0 {step:.6g}
let iout = (i(vsn) - i(vsp)) / 2
wrdata tran.txt iout
.endc
.end
"""


def mc_deck(corner, lib, dut, cond, it, seeds):
    """Offset Monte Carlo: per seed, fresh mismatch draws (setseed + mc_source), op and ac."""
    fdc = cond["dc_gain_freq_hz"]
    return _head(lib, corner, dut, cond, it) + f"""Vd vd 0 dc 0 ac 1
.control
save i(vsn) i(vsp)
foreach s {' '.join(str(s) for s in seeds)}
  setseed $s
  mc_source
  op
  let iout0 = (i(vsn) - i(vsp)) / 2
  ac lin 1 {fdc} {fdc}
  let gm = real(i(vsn) - i(vsp)) / 2
  echo "$s $&op1.iout0 $&gm" >> mc.txt
  destroy all
end
.endc
.end
"""


def tuned_current(rows, target):
    """The tail reference current that gives the target gm, and whether the tune range holds
    it. A tune loop starting at the low end stops at the first crossing of the target: the
    first grid interval (in ascending current) whose ends bracket it, interpolated log-log.
    With no crossing the tune parks at the grid point nearest the target; the gm row then
    shows the miss."""
    rows = sorted(rows)
    it = np.array([r[0] for r in rows])
    gm = np.array([r[1] for r in rows])
    for k in range(len(rows) - 1):
        a, b = gm[k] - target, gm[k + 1] - target
        if a == 0 or a * b < 0:
            x = np.interp(np.log(target), np.log(sorted((gm[k], gm[k + 1]))),
                          np.log(it[[k, k + 1]] if gm[k] < gm[k + 1] else it[[k + 1, k]]))
            return float(np.exp(x)), True
    if gm[-1] == target:
        return float(it[-1]), True
    return float(it[np.argmin(abs(gm - target))]), False


def quasi_static_hd3(vin, iout, amp, n=64):
    """HD3 (dBc) of the DC transfer curve ``iout(vin)`` driven by ``amp * sin``: the curve,
    interpolated by a cubic spline, sampled at n points of one period and Fourier analysed."""
    from scipy.interpolate import CubicSpline
    order = np.argsort(vin)
    f = CubicSpline(np.asarray(vin)[order], np.asarray(iout)[order])
    y = f(amp * np.sin(2 * np.pi * np.arange(n) / n))
    spec = np.abs(np.fft.rfft(y))
    return 20 * math.log10(max(spec[3], 1e-30) / spec[1])


def _read_pairs(path):
    out = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            k, v = line.split()[:2]
            out[k] = float(v)
    return out


def _rows(path):
    return [tuple(map(float, l.split())) for l in Path(path).read_text().split("\n") if l.strip()]


def _mc_plan(cond):
    _, mc = _corners.load()
    n = int(mc.get("ci_runs", mc.get("runs", 40)))
    first = int(mc.get("first_seed", 1))
    seeds = list(range(first, first + n))
    k = max(1, min(cond["mc"]["workers"], len(seeds)))
    return mc.get("lib", "tt_mm"), [seeds[i::k] for i in range(k)]


def run(corners, view="schematic", dut=None, out=None):
    """Run the decks at each corner for one view; write measure/<view>/<corner>.json.

    The offset Monte Carlo runs when the typical corner ``tt`` is among ``corners``; its sigma
    is written as ``offset_sigma`` of corner tt (the spec row's corner).
    """
    cond = conditions()
    dut = Path(dut or SCHEMATIC).resolve()
    out = Path(out or BUILD / BLOCK)
    sim = out / "sim" / view
    ngspice.run_all([(sim / f"tune_{c.name}", tune_deck(c, dut, cond), ["tune.txt"])
                     for c in corners])
    tuned = {c.name: tuned_current(_rows(sim / f"tune_{c.name}" / "tune.txt"), cond["gm_target"])
             for c in corners}
    jobs = []
    for c in corners:
        it = tuned[c.name][0]
        jobs.append((sim / f"meas_{c.name}", meas_deck(c, dut, cond, it), ["meas.txt", "dc.txt"]))
        if view == "schematic":
            jobs.append((sim / f"hd3_{c.name}", hd3_deck(c, dut, cond, it), ["tran.txt"]))
    mc_corner = next((c for c in corners if c.name == "tt"), None)
    if mc_corner:
        lib, groups = _mc_plan(cond)
        jobs += [(sim / f"mc_{i}", mc_deck(mc_corner, lib, dut, cond, tuned["tt"][0], g), ["mc.txt"])
                 for i, g in enumerate(groups)]
    ngspice.run_all(jobs)

    tone = cond["tone"]
    results = {}
    for c in corners:
        m = _read_pairs(sim / f"meas_{c.name}" / "meas.txt")
        dc = np.loadtxt(sim / f"meas_{c.name}" / "dc.txt")
        hd3_qs = quasi_static_hd3(dc[:, 0], dc[:, 1], tone["amplitude_vdiff"])
        r = {"gm": m["gm"] * 1e6, "dc_gain": 20 * math.log10(abs(m["gm_dc"] / m["gout"])),
             "noise": m["noise_vrthz"] * 1e9, "idd": m["idd"] * 1e3,
             "offset_mv": m["iout0"] / m["gm_dc"] * 1e3, "hd3_qs": hd3_qs,
             "itune_uA": tuned[c.name][0] * 1e6, "tune_in_range": tuned[c.name][1]}
        if view == "schematic":
            tr = np.loadtxt(sim / f"hd3_{c.name}" / "tran.txt")
            r["hd3"] = harmonic_dbc(tr[:, 0], tr[:, 1], tone["f_hz"], tone["periods_record"],
                                    cond["tran"]["samples_per_period"], order=3)
        else:
            r["hd3"] = hd3_qs
        results[c.name] = r
    if mc_corner:
        mc = np.array([row for i in range(len(groups)) for row in _rows(sim / f"mc_{i}" / "mc.txt")])
        offs = mc[:, 1] / mc[:, 2] * 1e3
        results["tt"].update(offset_sigma=float(np.std(offs, ddof=1)),
                             offset_mean_mv=float(np.mean(offs)), mc_runs=len(offs))
        (out / "measure" / view).mkdir(parents=True, exist_ok=True)
        np.savetxt(out / "measure" / view / "mc_offset.txt", np.column_stack([mc[:, 0], offs]),
                   fmt=["%d", "%.6g"], header="seed offset_mV")
    for name, r in results.items():
        p = out / "measure" / view / f"{name}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(r, indent=1) + "\n")
    return results


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--view", default="schematic", choices=("schematic", "extracted"))
    ap.add_argument("--dut", help="netlist holding .subckt gmc_int (default: the schematic)")
    ap.add_argument("--corners", help="comma list (default: every ci corner)")
    ap.add_argument("--out", help="build folder (default build/gmc_int)")
    a = ap.parse_args()
    res = run(_corners.pick(a.corners), a.view, a.dut, a.out)
    for k, v in res.items():
        print(k, {n: (round(x, 3) if isinstance(x, float) else x) for n, x in v.items()})
