"""Exact discretisation of a CT loop filter driven by NRZ DACs with excess loop delay.

Time is counted in clock periods T (so ``A`` holds k/(C*fs) terms). A DAC that outputs code
d[n] on [n + tau, n + 1 + tau) (NRZ, excess loop delay tau, 0 <= tau <= 1) gives, exactly,

    x[n+1] = Phi x[n] + G0 d[n] + G1 d[n-1]                                     (1)
    Phi = e^A,  G0 = int_tau^1 e^{A(1-s)} ds B,  G1 = e^{A(1-tau)} int_0^tau e^{A(tau-s)} ds B

(the pulse split at the delay instant; Cherry & Snelgrove, "Excess loop delay in
continuous-time delta-sigma modulators", IEEE TCAS-II 46(4), 1999, eq. 5). Each integral is
one matrix exponential of the augmented matrix [[A, B], [0, 0]] (Van Loan, IEEE TAC 23(3), 1978).
A sinusoidal CT input b sin(w t + phi) adds Im(e^{j(w n + phi)} g) with
g = int_0^1 e^{A(1-s)} b e^{j w s} ds, the exponential of [[A, b], [0, jw]]: exact as well.
"""
import numpy as np
from scipy.linalg import expm


def _aug(A, B, h, corner=0.0):
    """(e^{A h}, int_0^h e^{A(h-s)} B e^{corner s} ds) from one exponential."""
    A = np.asarray(A)
    B = np.asarray(B).reshape(len(A), -1)
    n, m = B.shape
    M = np.zeros((n + m, n + m), dtype=complex if np.iscomplexobj(corner) or corner != 0 else float)
    M[:n, :n] = A
    M[:n, n:] = B
    M[n:, n:] = corner * np.eye(m)
    E = expm(M * h)
    return E[:n, :n], E[:n, n:]


def discretize(A, B, tau):
    """Phi, G0, G1 of eq. (1) for the CT system x' = A x + B v, v an NRZ DAC delayed by tau.

    B is (n,) or (n, m) for m DACs sharing the delay; G0 and G1 have B's shape.
    """
    if not 0.0 <= tau <= 1.0:
        raise ValueError(f"excess loop delay tau = {tau} clocks: give 0 <= tau <= 1")
    B = np.asarray(B, float)
    shape = B.shape
    Phi, _ = _aug(A, B, 1.0)
    P_rest, G_late = _aug(A, B, 1.0 - tau)        # d[n] acts over [tau, 1)
    _, G_early = _aug(A, B, tau)                  # d[n-1] acts over [0, tau) ...
    G1 = P_rest @ G_early                          # ... and decays for the rest of the clock
    return Phi, G_late.reshape(shape), G1.reshape(shape)


def sine_gain(A, b, omega):
    """g of the module docstring: one clock's state increment per unit complex sinusoid."""
    _, g = _aug(A, np.asarray(b, float), 1.0, corner=1j * omega)
    return g[:, 0]


def sine_drive(A, b, tones, n):
    """State increments w[k] (k = 0..n-1, shape (n, len(b))) of the input sum_i a_i sin(w_i t + p_i)
    over clock k; ``tones`` is a list of (a_i, w_i in rad per clock, p_i)."""
    k = np.arange(n)
    w = np.zeros((n, len(b)))
    for a, om, ph in tones:
        g = sine_gain(A, b, om)
        w += np.imag(a * np.exp(1j * (om * k + ph))[:, None] * g[None, :])
    return w
