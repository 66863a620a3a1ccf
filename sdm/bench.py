"""``make bench``: samples per second of the compiled cascade loop against pydsm's simulateDSM.

Both run in this process on the same record length: the project's compiled ``engine._loop`` (both stages,
five states, two 16-level quantizers, two element DACs with DWA) and pydsm's simulateDSM on an
equal single loop: the 5th-order NTF N1 N2 / (D1 D2) of the same cascade, 16 levels. Each is
timed as the best of a fixed number of repeats (a benchmark, not a test: nothing is judged on
seconds). Prints both rates and ``ratio Nx``.
"""
import sys
import time

import numpy as np

from . import cancel, engine, loop

NSAMP = 1 << 18
REPEATS = 5


def best(fn):
    t = []
    for _ in range(REPEATS):
        t0 = time.perf_counter()
        fn()
        t.append(time.perf_counter() - t0)
    return min(t)


def main():
    try:
        from pydsm.delsig import simulateDSM
    except ImportError:
        print("error: pydsm is not installed; `make bench` installs it (requirements-bench.txt)",
              file=sys.stderr)
        return 2
    lp = loop.build(loop.TAUS[0])
    om = 2 * np.pi * 89 / 16384
    amp = 0.5 * 10 ** (-10.5 / 20)
    a = engine.prepare(lp, amp, om, NSAMP)
    codes = np.zeros(2 * NSAMP, np.int64)
    kern = engine.compiled()
    args = engine.loop_args(a, NSAMP, dwa=True)

    def ours():
        kern(*args, codes, np.zeros(5), np.zeros(2, np.int64))

    ours()                                                # compile (or load the cache) first
    t_ours = best(ours)
    f = cancel.filters(lp)
    zeros = np.roots(np.convolve(f.n1, f.n2))
    poles = np.roots(np.convolve(f.d1, f.d2))
    poles = poles[np.abs(poles) > 1e-9]                   # the delay states' poles at z = 0
    ntf = (zeros, poles, 1.0)
    u = 15 * 10 ** (-10.5 / 20) * np.sin(om * np.arange(NSAMP))    # levels +-1..+-15
    simulateDSM(u[:1024], ntf, nlev=16)
    t_pydsm = best(lambda: simulateDSM(u, ntf, nlev=16))
    r_ours, r_pydsm = NSAMP / t_ours, NSAMP / t_pydsm
    print(f"kiln-sigma compiled cascade 3-2 (5 states, 2x 16 levels, DWA): {r_ours / 1e6:.2f} M samples/s")
    print(f"pydsm simulateDSM, 5th-order 16-level single loop:          {r_pydsm / 1e6:.2f} M samples/s")
    print(f"{NSAMP} samples, best of {REPEATS}; ratio {r_ours / r_pydsm:.1f}x")
    return 0


if __name__ == "__main__":
    sys.exit(main())
