"""Exact discretisation (sdm.discrete) against an ODE solver: the DAC pulse and a sine input."""
import numpy as np
import pytest
from scipy.integrate import solve_ivp

from sdm import discrete, loop


def _stage_matrices():
    lp = loop.build(0.5)
    m = lp.matrices()
    return m["A"], m["Bd"], m["bu"]


def _ode(A, b, t0, t1, x0, v):
    """x' = A x + b v on [t0, t1], v constant; tight tolerances."""
    sol = solve_ivp(lambda t, x: A @ x + b * v, (t0, t1), x0, method="DOP853", rtol=1e-13, atol=1e-16)
    return sol.y[:, -1]


@pytest.mark.parametrize("tau", [0.0, 0.25, 0.5, 1.0])
def test_pulse_response_matches_ode(tau):
    """Eq. (1) against solve_ivp for a unit DAC pulse on [tau, 1 + tau], both stages (all five
    states, every DAC column), at clocks 1..6: relative error <= 1e-9 of the largest state.
    The ODE is integrated piecewise with the pulse edges as interval ends, so no step straddles
    an edge."""
    A, Bd, _ = _stage_matrices()
    for col in range(Bd.shape[1]):
        b = Bd[:, col]
        Phi, G0, G1 = discrete.discretize(A, b, tau)
        xd = [np.zeros(5), G0.copy()]
        xd.append(Phi @ G0 + G1)
        for _ in range(4):
            xd.append(Phi @ xd[-1])
        edges = sorted({0.0, tau, 1.0, 1.0 + tau, 2.0, 3.0, 4.0, 5.0, 6.0})
        x = np.zeros(5)
        xo = {0: x}
        for t0, t1 in zip(edges[:-1], edges[1:]):
            on = tau <= t0 and t1 <= 1.0 + tau
            x = _ode(A, b, t0, t1, x, 1.0 if on else 0.0)
            if abs(t1 - round(t1)) < 1e-15:
                xo[int(round(t1))] = x
        scale = max(np.abs(v).max() for v in xd)
        for n in range(1, 7):
            err = np.abs(xd[n] - xo[n]).max() / scale
            assert err <= 1e-9, f"DAC column {col}, clock {n}: rel err {err:.2e}"


def test_sine_drive_matches_ode():
    """One clock's state increment from a sine input (the exponential of [[A, b], [0, jw]])
    against solve_ivp with the sine in the right-hand side: relative error <= 1e-9, over 8
    clocks at the test tone's frequency and at 9x it."""
    A, _, bu = _stage_matrices()
    for om in (2 * np.pi * 89 / 16384, 2 * np.pi * 801 / 16384):
        w = discrete.sine_drive(A, bu, [(0.3, om, 0.2)], 8)
        for k in range(8):
            sol = solve_ivp(lambda t, x: A @ x + bu * 0.3 * np.sin(om * t + 0.2), (k, k + 1),
                            np.zeros(5), method="DOP853", rtol=1e-13, atol=1e-16)
            ref = sol.y[:, -1]
            assert np.abs(w[k] - ref).max() <= 1e-9 * np.abs(ref).max(), k


def test_tau_out_of_range():
    A, Bd, _ = _stage_matrices()
    with pytest.raises(ValueError, match="0 <= tau <= 1"):
        discrete.discretize(A, Bd, 1.5)
