"""`make convergence`: the 32-clock comparison's transient settings against a run 4x finer.

The bench runs the transistor leg with the largest step 1/max_step_per_clock of a clock and
ngspice's reltol from blocks/gmc_int/bench.yaml (cosim). This script reruns every stimulus on the
extracted netlist at the typical corner with the step 4x shorter and reltol 4x tighter, from
the same operating point and tune code as the flow's run (build/gmc_int/sim/extracted/), and
prints the largest difference between the two outputs in % of full scale against the bound
0.05 % FS. It writes build/gmc_int/cosim_convergence.json and exits 1 past the bound.
"""
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from blocks.gmc_int import bench  # noqa: E402
from kiln import BUILD, corners, ngspice  # noqa: E402
from kiln import flow  # noqa: E402
from sdm import loop, openloop  # noqa: E402

BOUND = 0.05          # % FS
FINER = 4
CORNER = "tt"


def main():
    cond = bench.conditions()
    cs = cond["cosim"]
    fine = dict(cond, cosim={**cs, "max_step_per_clock": int(cs["max_step_per_clock"]) * FINER,
                             "reltol": float(cs["reltol"]) / FINER})
    c = corners.pick(CORNER)[0]
    view = "extracted"
    sim = BUILD / "gmc_int" / "sim" / view
    d = json.loads((BUILD / "gmc_int" / "measure" / view / f"{CORNER}.json").read_text())
    dut = flow.extracted("gmc_int")
    lp = loop.build(loop.TAUS[0])
    jobs = []
    for st in openloop.cases():
        ib = st.i_rest(d["gm_tuned_loop"] * 1e-6)
        jobs.append((sim / f"cosim_{CORNER}_{st.name}_finer",
                     bench.cosim_deck(c, dut, fine, d["code"], st, ib, lp,
                                      (sim / f"op_{CORNER}.ns").resolve()), ["cosim.txt"]))
    t0 = time.time()
    ngspice.run_all(jobs)
    out = {"corner": CORNER, "view": view, "bound_pct_fs": BOUND,
           "bench": {k: cs[k] for k in ("max_step_per_clock", "reltol")},
           "finer": {k: fine["cosim"][k] for k in ("max_step_per_clock", "reltol")},
           "finer_run_s": round(time.time() - t0, 1), "diff_pct_fs": {}}
    for st in openloop.cases():
        a = np.loadtxt(sim / f"cosim_{CORNER}_{st.name}" / "cosim.txt", ndmin=2)
        b = np.loadtxt(sim / f"cosim_{CORNER}_{st.name}_finer" / "cosim.txt", ndmin=2)
        if a.shape != b.shape or np.abs(a[:, 0] - b[:, 0]).max() > 1e-15:
            raise SystemExit(f"{st.name}: the two runs are not on the same grid")
        out["diff_pct_fs"][st.name] = float(np.abs(a[:, 1] - b[:, 1]).max() / lp.fs_v * 100)
    p = BUILD / "gmc_int" / "cosim_convergence.json"
    p.write_text(json.dumps(out, indent=1) + "\n")
    worst = max(out["diff_pct_fs"].values())
    print(f"32-clock comparison, {view} {CORNER}: bench (step 1/{cs['max_step_per_clock']} clock, "
          f"reltol {cs['reltol']:g}) against 4x finer (1/{fine['cosim']['max_step_per_clock']}, "
          f"{fine['cosim']['reltol']:g}): " + ", ".join(f"{k} {v:.5f}" for k, v in
                                                        out["diff_pct_fs"].items())
          + f" % FS (bound {BOUND}); finer runs {out['finer_run_s']} s")
    return 0 if worst < BOUND else 1


if __name__ == "__main__":
    sys.exit(main())
