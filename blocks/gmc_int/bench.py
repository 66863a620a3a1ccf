"""Benches of the front-end Gm-C integrator, run by spicelib in batch ngspice.

Two decks per corner and view (schematic netlist or extracted netlist):
  tune   sweeps the tail reference current over a fixed grid and reads gm at each point;
         the tuned current is interpolated (log-log) to the target gm of spec.yaml.
  meas   at the tuned current: supply current (op), gm at 1 MHz with the outputs held at
         common mode (ac), DC gain of the free-running integrator (ac at 1 Hz), input-referred
         noise at 1 MHz (noise), and HD3 of the output current at 0.3 V differential, 1 MHz,
         with the coherent tone of tests/fixtures/test_tone.yaml (tran).
Two instances of the block sit in each deck: XS with its outputs held at VOCM by ideal sources
(gm, HD3, supply current) and XF with its outputs free (DC gain, noise), each with its own
supply and its own ideal input source, so the tone drives XS only.
"""
import json
import math
from pathlib import Path

import numpy as np
from kiln import BUILD, FIXTURES, kit, load_yaml, ngspice
from kiln import spec as _spec
from kiln.signal import harmonic_dbc

HERE = Path(__file__).resolve().parent
BLOCK = "gmc_int"
SCHEMATIC = HERE / "gmc_int.spice"
PINS = "vdd vss inp inn outp outn vocm ibias itune"


def conditions():
    cond = load_yaml(HERE / "bench.yaml")
    tone = load_yaml(FIXTURES / "test_tone.yaml")["transistor"]
    rows = {r.id: r for r in _spec.load(HERE / "spec.yaml").rows}
    cond["gm_target"] = rows["gm"].typ * 1e-6
    cond["tone"] = tone
    return cond


def _head(corner, dut, cond, it):
    return f"""* {BLOCK} bench, corner {corner.name}
.lib "{kit.spice_lib()}" {corner.lib}
.include "{dut}"
.temp {corner.temp_c}
.param vdd={corner.vdd_v} vcmi={cond['vcm_in_v']} vocm={cond['vocm_v']} ib={cond['ibias_a']} it={it}
* held instance: outputs at VOCM; gm and HD3 read from the holding sources
Vdd vdd 0 {{vdd}}
Iib vdd ibias {{ib}}
Iit vdd itune {{it}}
Vocm vocm 0 {{vocm}}
Vcmi cmi 0 {{vcmi}}
Ep inp cmi vd 0 0.5
En inn cmi vd 0 -0.5
XS vdd 0 inp inn osp osn vocm ibias itune {BLOCK}
Vsp osp 0 {{vocm}}
Vsn osn 0 {{vocm}}
"""


def _free(cond):
    return f"""* free instance: outputs on the integrating capacitor only
Vdd2 vdd2 0 {{vdd}}
Iib2 vdd2 ibf {{ib}}
Iit2 vdd2 itf {{it}}
Epf inpf cmi vdf 0 0.5
Enf innf cmi vdf 0 -0.5
Vdf vdf 0 dc 0 ac 1
XF vdd2 0 inpf innf ofp ofn vocm ibf itf {BLOCK}
"""


def tune_deck(corner, dut, cond):
    grid = " ".join(f"{x:.4g}" for x in cond["itune"]["grid_a"])
    f = cond["gm_freq_hz"]
    return _head(corner, dut, cond, cond["itune"]["nominal_a"]) + f"""Vd vd 0 dc 0 ac 1
.control
foreach itv {grid}
  alter iit dc=$itv
  ac lin 1 {f} {f}
  let gm = real(i(vsn) - i(vsp)) / 2
  echo "$itv $&gm" >> tune.txt
end
.endc
.end
"""


def meas_deck(corner, dut, cond, it):
    tone = cond["tone"]
    f0 = tone["f_hz"]
    amp = tone["amplitude_vdiff"]
    periods = tone["periods_settle"] + tone["periods_record"]
    step = 1 / (f0 * cond["tran"]["samples_per_period"])
    fg, fdc, fn = cond["gm_freq_hz"], cond["dc_gain_freq_hz"], cond["noise_freq_hz"]
    return _head(corner, dut, cond, it) + _free(cond) + f"""Vd vd 0 dc 0 ac 1 sin(0 {amp} {f0})
.options reltol={cond['tran']['reltol']}
.control
op
let idd = -i(vdd)
echo "idd $&idd" > meas.txt
ac lin 1 {fg} {fg}
let gm = real(i(vsn) - i(vsp)) / 2
echo "gm $&gm" >> meas.txt
ac lin 1 {fdc} {fdc}
let a = mag(v(ofp) - v(ofn))
echo "dc_gain_vv $&a" >> meas.txt
noise v(ofp,ofn) vdf dec 10 {fn / 10:.6g} {fn * 10:.6g}
setplot previous
* spectrum plot: 10 points a decade from fn/10, so index 10 is fn
let vn = inoise_spectrum[10]
echo "noise_vrthz $&vn" >> meas.txt
tran {step:.6g} {periods / f0:.6g} 0 {step:.6g}
let iout = (i(vsn) - i(vsp)) / 2
wrdata tran.txt iout
.endc
.end
"""


def tuned_current(rows, target):
    """Log-log interpolation of the tail reference current that gives the target gm."""
    it = np.array([r[0] for r in rows])
    gm = np.array([r[1] for r in rows])
    order = np.argsort(gm)
    lo, hi = gm[order][0], gm[order][-1]
    if not lo <= target <= hi:
        # out of tune range: stay at the nearest end; the gm row then shows the miss
        return float(it[order][0] if target < lo else it[order][-1]), False
    return float(np.exp(np.interp(np.log(target), np.log(gm[order]), np.log(it[order])))), True


def _read_pairs(path):
    out = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            k, v = line.split()[:2]
            out[k] = float(v)
    return out


def run(corners, view="schematic", dut=None, out=None):
    """Run both decks at each corner for one view; write measure/<view>/<corner>.json."""
    cond = conditions()
    dut = Path(dut or SCHEMATIC).resolve()
    out = Path(out or BUILD / BLOCK)
    sim = out / "sim" / view
    jobs = [(sim / f"tune_{c.name}", tune_deck(c, dut, cond), ["tune.txt"]) for c in corners]
    ngspice.run_all(jobs)
    tuned = {}
    for c in corners:
        rows = [tuple(map(float, l.split()[:2]))
                for l in (sim / f"tune_{c.name}" / "tune.txt").read_text().split("\n") if l.strip()]
        tuned[c.name] = tuned_current(rows, cond["gm_target"])
    jobs = [(sim / f"meas_{c.name}", meas_deck(c, dut, cond, tuned[c.name][0]),
             ["meas.txt", "tran.txt"]) for c in corners]
    ngspice.run_all(jobs)
    results = {}
    tone = cond["tone"]
    for c in corners:
        d = sim / f"meas_{c.name}"
        m = _read_pairs(d / "meas.txt")
        tr = np.loadtxt(d / "tran.txt")
        hd3 = harmonic_dbc(tr[:, 0], tr[:, 1], tone["f_hz"], tone["periods_record"],
                           cond["tran"]["samples_per_period"], order=3)
        r = {"gm": m["gm"] * 1e6, "dc_gain": 20 * math.log10(m["dc_gain_vv"]),
             "hd3": hd3, "noise": m["noise_vrthz"] * 1e9, "idd": m["idd"] * 1e3,
             "itune_uA": tuned[c.name][0] * 1e6, "tune_in_range": tuned[c.name][1]}
        results[c.name] = r
        p = out / "measure" / view / f"{c.name}.json"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(r, indent=1) + "\n")
    return results


if __name__ == "__main__":
    import argparse
    from kiln import corners as _c
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--view", default="schematic", choices=("schematic", "extracted"))
    ap.add_argument("--dut", help="netlist holding .subckt gmc_int (default: the schematic)")
    ap.add_argument("--corners", help="comma list (default: every ci corner)")
    ap.add_argument("--out", help="build folder (default build/gmc_int)")
    a = ap.parse_args()
    res = run(_c.pick(a.corners), a.view, a.dut, a.out)
    for k, v in res.items():
        print(k, {n: (round(x, 3) if isinstance(x, float) else x) for n, x in v.items()})
