"""Digital cancellation of stage 1's quantization error, derived from the discretised loop.

With each quantizer modelled as v_i = y_i + q_i, the sampled loop (``loop.Loop.matrices`` and
eq. (1) of ``discrete``) gives q1 -> v1: NTF1 = N1/D1, q2 -> v2: NTF2 = N2/D2 and
q1 -> v2: T21 = N21/(D1 D2) (stage 2 sees q1 through e1 = y1 - v1; the cascade is block
triangular, so its closed-loop poles are D1's and D2's). The FIR filters

    H1 = N21 / g,   H2 = -N1 D2 / g,   g = N21(1) STF1(1)                                   (2)

cancel q1 exactly (H1 NTF1 + H2 T21 = 0) and leave out = H1 v1 + H2 v2 = STF u - (N1 N2 / g) q2:
the input through the signal transfer plus stage 2's error shaped by both numerators (5th
order). g makes the DC signal gain one (STF1(1) = kin1/kfb1). D1, D2 are the characteristic
polynomials of the sampled closed loops; N1, N2, N21 the products of impulse responses with
them, truncated where they end (the remainder is checked to be round-off).
"""
from dataclasses import dataclass

import numpy as np

from .discrete import discretize
from .loop import LoopError

NIMP = 64


@dataclass(frozen=True)
class Filters:
    h1: np.ndarray          # FIR on v1 (z^-1 powers)
    h2: np.ndarray          # FIR on v2
    n1: np.ndarray          # NTF1 numerator, D1 denominator (z^-1 powers, monic)
    d1: np.ndarray
    n2: np.ndarray
    d2: np.ndarray
    n21: np.ndarray
    g: float
    noise: np.ndarray       # q2 -> out: -(N1 N2)/g, FIR


def linear_model(loop):
    """(M, Bq, Cv) of the sampled cascade with both quantizers as v = y + q and ideal DACs:
    s(n+1) = M s(n) + Bq q(n), v(n) = Cv s(n) + q(n); s = [x1..x5, v1(n-1), v2(n-1)]."""
    m = loop.matrices()
    Bd = np.column_stack([m["Bd"][:, 0] + m["Bd"][:, 1], m["Bd"][:, 2]])
    Phi, G0, G1 = discretize(m["A"], Bd, loop.tau)
    Cv = np.zeros((2, 7))
    Cv[:, :5] = m["Cy"]
    Cv[0, 5], Cv[1, 6] = -m["kd"][0], -m["kd"][1]
    M = np.zeros((7, 7))
    M[:5, :5] = Phi
    M[:5, 5:] = G1
    M[:5] += G0 @ Cv                 # x(n+1) gets G0 v(n), v = Cv s + q
    M[5:] = Cv
    Bq = np.vstack([G0, np.eye(2)])
    return M, Bq, Cv


def impulse(loop, n=NIMP):
    """t[i, j, k]: response of v_i at clock k to a unit q_j at clock 0."""
    M, Bq, Cv = linear_model(loop)
    t = np.zeros((2, 2, n))
    s = np.zeros((7, 2))
    t[:, :, 0] = np.eye(2)
    s = Bq.copy()
    for k in range(1, n):
        t[:, :, k] = Cv @ s
        s = M @ s
    return t


def _numerator(resp, den, tol=1e-9):
    num = np.convolve(resp, den)[:len(resp)]
    nz = np.nonzero(np.abs(num) > tol * np.abs(num).max())[0]
    keep = nz[-1] + 1
    if keep > len(den) + 2:
        raise LoopError(f"cancellation: numerator does not end ({keep} taps over a degree-{len(den) - 1} "
                        "denominator): the loop is not the cascade the filters assume")
    return num[:keep]


def _poly(roots):
    """Monic polynomial (z^-1 powers) of the roots; a root at z = 0 (a delay state's) only
    shifts and is dropped."""
    roots = np.asarray(roots)
    return np.real(np.poly(roots[np.abs(roots) > 1e-9]))


def filters(loop):
    """The filters of eq. (2) for ``loop`` (its own matrices: ideal or perturbed analog)."""
    M, _, _ = linear_model(loop)
    ev = np.linalg.eigvals(M)
    if np.abs(ev).max() >= 1:
        raise LoopError(f"cancellation: the sampled loop is unstable (max |pole| {np.abs(ev).max():.3f})")
    # stage 1's poles are those of the stage-1 block: states x1..x3 and v1(n-1)
    idx1 = [0, 1, 2, 5]
    idx2 = [3, 4, 6]
    d1 = _poly(np.linalg.eigvals(M[np.ix_(idx1, idx1)]))
    d2 = _poly(np.linalg.eigvals(M[np.ix_(idx2, idx2)]))
    t = impulse(loop)
    n1 = _numerator(t[0, 0], d1)
    n2 = _numerator(t[1, 1], d2)
    n21 = _numerator(t[1, 0], np.convolve(d1, d2))
    stf1 = loop.k["kin1"] / loop.k["kfb1"]
    g = np.sum(n21) * stf1
    h1 = n21 / g
    h2 = -np.convolve(n1, d2) / g
    noise = -np.convolve(n1, n2) / g
    return Filters(h1, h2, n1, d1, n2, d2, n21, g, noise)


def combine(f, codes, fs_v):
    """out = H1 v1 + H2 v2 from the two stages' codes (ideal levels, full scale fs_v)."""
    lev = fs_v * (2.0 * codes - 15) / 15
    n = len(codes)
    return np.convolve(lev[:, 0], f.h1)[:n] + np.convolve(lev[:, 1], f.h2)[:n]


def leak(f, loop_analog, n=NIMP):
    """Impulse response of q1 -> out when the analog loop is ``loop_analog`` and the digital
    filters are ``f``: zero (to round-off) when both come from the same loop."""
    t = impulse(loop_analog, n)
    return np.convolve(t[0, 0], f.h1)[:n] + np.convolve(t[1, 0], f.h2)[:n]


def inband_noise(f, loop_analog, band_fraction, n=4096, nimp=512):
    """In-band output noise power (V^2, per unit error variance) of q1 and q2 together when the
    analog loop is ``loop_analog`` and the digital filters are ``f`` (linear model, white
    errors of unit variance): sum over band bins of |q1 -> out|^2 + |q2 -> out|^2, over n."""
    t = impulse(loop_analog, nimp)
    o1 = np.convolve(t[0, 0], f.h1)[:nimp] + np.convolve(t[1, 0], f.h2)[:nimp]
    o2 = np.convolve(t[0, 1], f.h1)[:nimp] + np.convolve(t[1, 1], f.h2)[:nimp]
    w = np.arange(1, int(n * band_fraction) + 1)
    return sum(np.sum(np.abs(np.fft.rfft(o, n)[w]) ** 2) for o in (o1, o2)) * 2 / n
