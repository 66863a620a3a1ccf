"""The sample loop of both stages: quantizers, element DACs with DWA, the exact state update.

Per clock n (eq. (1) of ``discrete`` with the loop's three DAC columns, ``loop.Loop.matrices``):

    y1 = Cy1 x + du1 u(n) - kd1 r1(n-1)        y2 = Cy2 x - kd2 r2(n-1)
    (computed one clock ahead from the products of the state update, regrouped so that what
    waits on the quantizers is two multiply-adds: the same sums, rounded in another order)
    d_i = Q(y_i):  d = clip(floor(y / D) + 8, 0, 15),  D = 2 FS / 15     (16-level mid-rise flash)
    v_i = FS/15 (2 S_i - S_all)   S_i: sum of the weights of the d_i selected unit elements
    r_i = FS/15 (2 d_i - 15)      the ideal level (DAC2 branch, inter-stage replica, digital out)
    x(n+1) = Phi x + G0 [v1, r1, v2](n) + G1 [v1, r1, v2](n-1) + w(n)

Each DAC has 15 unit elements, weight 1 + e_k with e_k ~ N(0, mismatch) from a fixed seed.
Selection is thermometer (elements 0..d-1) or data-weighted averaging (DWA: the d elements
after the last one used, cyclically; Baird & Fiez, IEEE TCAS-II 42(12), 1995). A quantizer
input beyond the outer thresholds +-8 D counts as an overload.

One function body, ``_loop``, runs two ways: as plain Python over lists (the per-sample
reference) and compiled by numba for the CPU model "generic" (set here, before numba loads:
a host-tuned build is not allowed on the project's machines). Both give the same codes bit for bit:
the arithmetic is the same sequence of IEEE double operations.
"""
import math
import os
from dataclasses import dataclass

import numpy as np

from .discrete import discretize, sine_drive
from .loop import LEVELS, LoopError

os.environ["NUMBA_CPU_NAME"] = "generic"      # never host-tuned code (see the module docstring)
os.environ.setdefault("NUMBA_CPU_FEATURES", "")

ELEMENTS = LEVELS - 1


def _decide(y, inv_delta, cw, ptr, dwa):
    """One quantizer and its element DAC: (code, overload 0/1, sum of the selected weights, DWA
    pointer after)."""
    t = y * inv_delta
    over = 0
    if t >= 8.0:
        d = 15
        over = 1
    elif t < -8.0 or t != t:
        d = 0
        over = 1
    else:
        d = min(int(t + 8.0), 15)      # t + 8 >= 0 here: truncation is floor
    if dwa:
        s = cw[ptr + d] - cw[ptr]
        ptr += d
        if ptr >= ELEMENTS:
            ptr -= ELEMENTS
    else:
        s = cw[d]
    return d, over, s, ptr


def _loop(nsamp, phi, g0, g1, w, uy, cy, kd, inv_delta, unit, cw1, cw2, dwa1, dwa2, codes, xmax, over):
    x0 = x1 = x2 = x3 = x4 = 0.0
    p1 = p1r = p2 = 0.0                 # previous clock's DAC outputs (main, ideal)
    q1 = q2 = 0                         # DWA pointers
    s1all = cw1[ELEMENTS]
    s2all = cw2[ELEMENTS]
    # y(n+1) = Cy (a + G0 v(n)) + ... regrouped: what depends on this clock's codes is a few
    # products, so the loop-carried path is quantizer -> DAC -> two multiply-adds
    cg1 = cy[0] * g0[0] + cy[1] * g0[3] + cy[2] * g0[6]
    cv1 = cy[8] * g0[9] + cy[9] * g0[12]
    cr1 = cy[8] * g0[10] + cy[9] * g0[13]
    cg2 = cy[8] * g0[11] + cy[9] * g0[14]
    y1 = uy[0]
    y2 = 0.0
    for n in range(nsamp):
        k = 5 * n
        # the parts of x(n+1) known before the quantizers decide (stage 1 does not see stage 2)
        a0 = phi[0] * x0 + phi[1] * x1 + phi[2] * x2 + g1[0] * p1 + w[k]
        a1 = phi[5] * x0 + phi[6] * x1 + phi[7] * x2 + g1[3] * p1 + w[k + 1]
        a2 = phi[10] * x0 + phi[11] * x1 + phi[12] * x2 + g1[6] * p1 + w[k + 2]
        a3 = (phi[15] * x0 + phi[16] * x1 + phi[17] * x2 + phi[18] * x3 + phi[19] * x4
              + g1[9] * p1 + g1[10] * p1r + g1[11] * p2 + w[k + 3])
        a4 = (phi[20] * x0 + phi[21] * x1 + phi[22] * x2 + phi[23] * x3 + phi[24] * x4
              + g1[12] * p1 + g1[13] * p1r + g1[14] * p2 + w[k + 4])
        d1, o1, s1, q1 = _decide(y1, inv_delta, cw1, q1, dwa1)
        d2, o2, s2, q2 = _decide(y2, inv_delta, cw2, q2, dwa2)
        over[0] += o1
        over[1] += o2
        codes[2 * n] = d1
        codes[2 * n + 1] = d2
        v1 = unit * (2.0 * s1 - s1all)
        v2 = unit * (2.0 * s2 - s2all)
        r1 = unit * (2 * d1 - ELEMENTS)
        r2 = unit * (2 * d2 - ELEMENTS)
        xmax[0] = max(xmax[0], abs(x0))
        xmax[1] = max(xmax[1], abs(x1))
        xmax[2] = max(xmax[2], abs(x2))
        xmax[3] = max(xmax[3], abs(x3))
        xmax[4] = max(xmax[4], abs(x4))
        x0 = a0 + g0[0] * v1
        x1 = a1 + g0[3] * v1
        x2 = a2 + g0[6] * v1
        x3 = a3 + (g0[9] * v1 + g0[10] * r1 + g0[11] * v2)
        x4 = a4 + (g0[12] * v1 + g0[13] * r1 + g0[14] * v2)
        y1 = (cy[0] * a0 + cy[1] * a1 + cy[2] * a2 + uy[n + 1]) + cg1 * v1 - kd[0] * r1
        y2 = (cy[8] * a3 + cy[9] * a4) + (cv1 * v1 + cr1 * r1 + cg2 * v2) - kd[1] * r2
        p1, p1r, p2 = v1, r1, v2
    return q1, q2


_compiled = None


def compiled():
    """The numba-compiled ``_loop`` (compiled once, cached on disk)."""
    global _compiled
    if _compiled is None:
        try:
            import numba
        except ImportError:
            raise LoopError("numba is not installed: run `make setup` (requirements.txt lists it)") from None
        from numba.extending import register_jitable
        register_jitable(_decide)           # callable from the compiled loop, still plain Python
        _compiled = numba.njit(cache=True, fastmath=False)(_loop)
    return _compiled


@dataclass(frozen=True)
class Run:
    """One simulation: codes (n, 2) of both quantizers, overload counts, max |state| (V)."""
    codes: np.ndarray
    overload: tuple
    xmax: np.ndarray
    amplitude_v: float
    omega: float


def cubic_tones(amplitude_v, omega, phase=0.0, dc=0.0, a3=0.0):
    """Tones (a, w, phase) of f(u) = u - a3 u^3 for u = dc + a sin(w t + phase) (w in rad per
    clock; a tone of w = 0 and phase pi/2 is a constant): with s = sin(theta),
    u^3 = dc^3 + 3 dc^2 a s + 3 dc a^2 s^2 + a^3 s^3, s^2 = (1 - cos 2theta)/2,
    s^3 = (3 s - sin 3theta)/4, so
        DC          dc - a3 (dc^3 + 1.5 dc a^2)
        sin theta   a - a3 (3 dc^2 a + 0.75 a^3)
        cos 2theta  1.5 a3 dc a^2
        sin 3theta  0.25 a3 a^3
    Terms that are zero are left out (without dc and a3 the list is the sine alone)."""
    a, ph = amplitude_v, phase
    out = [(a * (1 - 0.75 * a3 * a ** 2 - 3 * a3 * dc ** 2), omega, ph)]
    if a3:
        out.append((0.25 * a3 * a ** 3, 3 * omega, 3 * ph))
    if dc:
        out.append((dc - a3 * (dc ** 3 + 1.5 * dc * a ** 2), 0.0, 0.5 * math.pi))
        if a3:
            out.append((1.5 * a3 * dc * a ** 2, 2 * omega, 2 * ph + 0.5 * math.pi))
    return out


def pole(loop, omega):
    """H(j w) = 1 / (1 + j w t_fe) of the front end's pole (w in rad per clock): the block's
    group delay from its input pins to its output current (``loop.Loop.t_fe``)."""
    return 1.0 / (1.0 + 1j * omega * loop.t_fe * loop.fs)


def tones(loop, amplitude_v, omega, phase=0.0, dc=0.0):
    """The front-end current's tones (a, w, phase), per unit kin1, for u = dc + a sin(w t +
    phase): the cubic u - a3 u^3 expanded (``cubic_tones``), each tone through the front end's
    pole (``pole``: its steady state; amplitude |H|, phase + arg H)."""
    out = []
    for a, w, ph in cubic_tones(amplitude_v, omega, phase, dc, loop.a3):
        if loop.t_fe:
            h = pole(loop, w)
            a, ph = a * abs(h), ph + float(np.angle(h))
        out.append((a, w, ph))
    return out


def dac_weights(mismatch, seed):
    """Cumulative unit-element weights of both DACs, each over two turns (for DWA's wrap)."""
    rng = np.random.default_rng(seed)
    out = []
    for _ in range(2):
        e = 1.0 + mismatch * rng.standard_normal(ELEMENTS)
        out.append(np.concatenate([[0.0], np.cumsum(np.concatenate([e, e]))]))
    return out


def prepare(loop, amplitude_v, omega, nsamp, mismatch=0.0, seed=1, phase=0.0, dc=0.0,
            extra=()):
    """Every array ``_loop`` reads, for an input u = dc + amplitude_v sin(omega t + phase)
    (differential, V; omega in rad per clock, t in clocks from 0). ``extra``: further tones
    (a, w, phase) of the front-end current (per unit kin1), added as they are (an open-loop
    run's decaying start of the front end's pole, ``sdm.openloop``)."""
    if not math.isfinite(amplitude_v) or amplitude_v < 0:
        raise LoopError(f"input amplitude {amplitude_v!r} V: give a finite, non-negative amplitude")
    if amplitude_v > loop.fs_v * (1 + 1e-12):
        raise LoopError(f"input amplitude {amplitude_v:.4g} V is past full scale ({loop.fs_v} V, "
                        f"{20 * math.log10(amplitude_v / loop.fs_v):+.2f} dBFS): give 0 dBFS or less")
    m = loop.matrices()
    Phi, G0, G1 = discretize(m["A"], m["Bd"], loop.tau)
    b1 = np.zeros(5)
    b1[0] = m["bu"][0]
    brest = m["bu"].copy()
    brest[0] = 0.0
    w = sine_drive(m["A"], b1, tones(loop, amplitude_v, omega, phase, dc) + list(extra), nsamp)
    plain = [(amplitude_v, omega, phase)] + ([(dc, 0.0, 0.5 * math.pi)] if dc else [])
    w += sine_drive(m["A"], brest, plain, nsamp)
    k = np.arange(nsamp + 1)
    uy = m["du"][0] * amplitude_v * np.sin(omega * k + phase)     # one clock ahead
    if dc:
        uy = uy + m["du"][0] * dc
    cw1, cw2 = dac_weights(mismatch, seed)
    # _loop skips the entries the cascade makes zero: stage 2 never feeds stage 1, only DAC1
    # drives stage 1, and y2 reads stage 2's states only
    if np.any(Phi[:3, 3:]) or np.any(G0[:3, 1:]) or np.any(G1[:3, 1:]) or np.any(m["Cy"][1, :3]) \
            or np.any(m["Cy"][0, 3:]):
        raise LoopError("the loop's matrices couple stage 2 back into stage 1: not a cascade")
    return dict(phi=Phi.ravel(), g0=G0.ravel(), g1=G1.ravel(), w=w.ravel(), uy=uy,
                cy=m["Cy"].ravel(), kd=m["kd"], inv_delta=ELEMENTS / (2 * loop.fs_v),
                unit=loop.fs_v / ELEMENTS, cw1=cw1, cw2=cw2)


def loop_args(a, nsamp, dwa):
    """``_loop``'s inputs, in order, from ``prepare``'s arrays (DWA on or off in both DACs)."""
    return (nsamp, a["phi"], a["g0"], a["g1"], a["w"], a["uy"], a["cy"], a["kd"], a["inv_delta"],
            a["unit"], a["cw1"], a["cw2"], bool(dwa), bool(dwa))


def simulate(loop, amplitude_v, omega, nsamp, *, mismatch=0.0, dwa=False, seed=1, impl="compiled"):
    """Run both stages for ``nsamp`` clocks; ``impl`` "compiled" (numba) or "reference"."""
    a = prepare(loop, amplitude_v, omega, nsamp, mismatch, seed)
    codes = np.zeros(2 * nsamp, np.int64)
    xmax = np.zeros(5)
    over = np.zeros(2, np.int64)
    args = loop_args(a, nsamp, dwa)
    if impl == "compiled":
        compiled()(*args, codes, xmax, over)
    elif impl == "reference":
        lists = [v.tolist() if isinstance(v, np.ndarray) else v for v in args]
        c, xm, ov = [0] * (2 * nsamp), [0.0] * 5, [0, 0]
        _loop(*lists, c, xm, ov)
        codes, xmax, over = np.array(c, np.int64), np.array(xm), np.array(ov, np.int64)
    else:
        raise LoopError(f"impl {impl!r}: use 'compiled' or 'reference'")
    if not np.all(np.isfinite(xmax)):
        raise LoopError(f"the loop diverged (states not finite) at {amplitude_v:.4g} V, tau = "
                        f"{loop.tau}: the loop is unstable; check the coefficients")
    return Run(codes.reshape(nsamp, 2), tuple(int(o) for o in over), xmax, amplitude_v, omega)
