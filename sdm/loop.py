"""The cascade 3-2 loop: Table I read as CT state equations, and what had to be re-synthesised.

This project's reading of Fig. 1 of the seed paper, "A 12-bit@40MS/s Gm-C Cascade 3-2
Continuous-Time Sigma-Delta Modulator" (the figure is not in its text). States are the
differential voltages on the integrating capacitors; v1, v2 are the DAC outputs (NRZ, excess
loop delay tau); u is the input; every k is a transconductance (A/V) of Table I or of the
synthesis below; the quantizer summing nodes are loaded by 1/ku.

    stage 1 (integrator + resonator, 3rd order, feed-forward)
        C1 dx1/dt = kin1 u - kfb1 v1 - g_fe x1                 g_fe: front-end output conductance
        (with a measured front end: kin1 H(s) (u - a3 u^3), H = 1/(1 + s t_fe) its pole, C1 the
        capacitance its outputs integrate on; ``build(frontend=...)``)
        C2 dx2/dt = kg1 x1 - kr1 x3
        C3 dx3/dt = kg2 x2
        y1 = (kff0 u + kff1 x1 + kff2 x2 + kff3 x3 - kd1 v1) / ku         kd1: DAC2 (ELD) branch
    inter-stage: stage 1's quantization error with a gain, e1 = ge (y1 - v1)
    stage 2 (resonator, 2nd order, feed-forward)
        C4 dx4/dt = kin2 e1 - kfb2 v2 - kr2 x5
        C5 dx5/dt = kg4 x4
        y2 = (kg5 x4 + kff5 x5 - kd2 v2) / ku                             kd2: DAC2 (ELD) branch
    quantizers: v_i = Q(y_i), 16 levels (2n - 15)/15 * FS, FS = 0.5 V (Table II)

Signs: every DAC and resonator feedback subtracts; every forward path adds.

Kept from Table I (rescaled to 120 MHz with k/(C fs) kept, ``kiln.coeffs``): C1..C5, kin1,
kfb1, kg1 (stage 1 integrator chain), the product kg2 kr1 (stage 1 resonator), kin2, kfb2, kr2,
kg4 (stage 2 input, DAC and resonator). These fix the NTF zeros: z = 1 and e^{+-j w1}, w1 = sqrt(kg2 kr1 /
(C2 C3)) / fs (9.263 MHz), for stage 1; e^{+-j w2}, w2 = sqrt(kg4 kr2 / (C4 C5)) / fs
(5.480 MHz), for stage 2: Schreier's optimal zeros of a 5th-order NTF at OSR 6 (0.54 and 0.91
of the band edge) to within 2.5 %.

Changed, each with its reason (``DEVIATIONS`` holds the same list; the README prints it):

1. kff1..kff3 re-synthesised. Read literally (kff0..kff3 = 2, 4, 2, 5 ku on u, x1, x2, x3),
   the stage-1 loop is unstable at every summing-node load: the resonator's poles leave the
   unit circle because kff3 kg1 kg2 outweighs kff1 w1^2 (the root locus departs to the right).
   A scan of every assignment of the four values to the four nodes, summing-node loads from
   0.02 to 3 x 1/ku (50 steps), DAC2 gains from 0 to 3 ku (31 steps) and tau = 0, 0.5, 1 clock
   found no NTF with max |pole| < 0.98 and H_inf below 14 (a 4-bit loop wants 1.5 to 3). The
   feed-forward weights are instead solved so that the sampled loop equals a target NTF with
   the Table I zeros and maximally flat (Butterworth high-pass) poles (``ntf_target``; H_inf
   2.5 for stage 1, 2.0 for stage 2), exactly, for each tau.
2. kd1, kd2 (the DAC2 branches) are not in Table I: solved with the feed-forward weights, which
   is what makes the sampled loop independent of tau (Cherry & Snelgrove's compensation).
3. kff0 = ku kin1/kfb1: the input reaches the quantizer at the loop's own DC gain, so the loop
   filter and the inter-stage path carry (almost) no signal (the low-distortion feed-forward of
   the second seed paper, "A Robust 3rd Order Low-Distortion Multi-bit Sigma-Delta Modulator
   with Reduced Number of Op-amps for WCDMA", Fig. 2).
4. Stage 2 needs two feed-forward weights and a DAC2 gain for an NRZ loop; Table I gives one
   candidate, kg5 (read as x4 -> stage-2 summing node), so kg5 is re-synthesised and kff5
   (x5 -> summing node) added.
5. kg3 (ku, "stage 1 -> stage 2") is not used: in this reading the inter-stage path is the
   stage-1 quantization error e1 = ge (y1 - v1) through kin2 (Table I's kin2/kfb2 = 5/6 kept),
   which needs one transconductance; a second inter-stage path would only add signal to stage 2.
6. An inter-stage gain ge is added: 2 at half a clock of delay, 1 at one clock. Stage 1's
   error spans +-D/2 = +-33 mV, 1/15 of full scale, so stage 2 gains from amplifying it (+6 dB
   SQNR for ge = 2 over ge = 1). Because the replica of v1 switches tau after the sample, e1
   also carries the code step d(n) - d(n-1) for tau of each clock: at tau = 1, ge = 2 overloads
   stage 2's quantizer on 5.3 % of the clocks at the test tone (SQNR 63.5 dB against 68.4
   predicted); at tau = 0.5, ge = 4 overloads it on 0.8 %. The chosen gains overload nowhere
   in the -30..-2 dBFS sweep.
7. State x3 scaled down by 3: kg2 = 5/3 ku (Table I: 5 ku) and kr1 = 3 ku (Table I: 1 ku);
   their product, hence the resonator zero, is kept. At low frequency the resonator holds
   x3 = (kg1 kg2 / (C2 C3 w1^2)) x1 = 3 x1 (w1 in rad/s), and x1 carries the signal the loop's
   delay leaves: unscaled, x3 passes Table II's 0.3 V from -7 dBFS and swings 0.54 V at the
   -2 dBFS peak; scaled, every state stays within 0.3 V up to -2 dBFS at tau = 0.5.
"""
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import signal

from kiln import coeffs

from .discrete import discretize

FS_V = 0.5                      # full-scale reference, Table II (differential, V)
LEVELS = 16                     # 4-bit flash
HINF = (2.5, 2.0)               # out-of-band gain of each stage's target NTF
TAUS = (0.5, 1.0)               # excess loop delays reported (clocks)
KEPT = ("kin1", "kfb1", "kg1", "kin2", "kfb2", "kr2", "kg4")
SCALED = ("kg2", "kr1")         # x3 scaled by X3_SCALE: kg2 / X3_SCALE, kr1 * X3_SCALE
X3_SCALE = 3.0
SYNTH = ("kff0", "kff1", "kff2", "kff3", "kd1", "kg5", "kff5", "kd2")
ANALOG = KEPT + SCALED + SYNTH + ("ge",)          # every analog coefficient of the model (sensitivity table)
DEVIATIONS = (
    ("kff1..kff3", "re-synthesised", "literal 4, 2, 5 ku: no stable NTF for any summing load, "
     "DAC2 gain or assignment (max|pole| >= 0.98 or H_inf > 14)"),
    ("kd1, kd2", "added", "the DAC2 (ELD) branch gains are not in Table I; solved with the "
     "feed-forward weights so the sampled loop is the same at every delay"),
    ("kff0", "set to ku kin1/kfb1", "input at the loop's DC gain: the loop filter carries no "
     "signal (low-distortion feed-forward)"),
    ("kg5, kff5", "re-synthesised, kff5 added", "an NRZ 2nd-order stage needs two feed-forward "
     "weights and a DAC2 gain"),
    ("kg3", "not used", "the inter-stage path is stage 1's quantization error through kin2 alone"),
    ("ge", "added: 2 (tau 0.5), 1 (tau 1)", "stage 1's error is 1/15 of full scale; at one "
     "clock of delay e1 carries the code step and ge = 2 overloads stage 2"),
    ("kg2, kr1", "5/3 ku and 3 ku (Table I: 5 ku, 1 ku)", "x3 scaled by 3 to stay within Table "
     "II's 0.3 V (unscaled: over it from -7 dBFS, 0.54 V at the -2 dBFS peak); product and zero kept"),
)


def inter_stage_gain(tau):
    """ge of deviation 6: 2 up to half a clock of delay, 1 beyond."""
    return 2.0 if tau <= 0.5 else 1.0


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """Both stages at one excess loop delay: coefficients in A/V, caps in F, fs in Hz."""
    fs: float
    tau: float
    caps: dict
    k: dict
    origin: dict
    ku: float
    ntf: tuple                   # ((zeros, poles) stage 1, (zeros, poles) stage 2), z-plane
    g_fe: float = 0.0            # front-end output conductance (A/V): gm / DC gain
    a3: float = 0.0              # front-end cubic (1/V^2): i = kin1 (u - a3 u^3)
    t_fe: float = 0.0            # front-end pole (s): the input current lags u by 1/(1 + s t_fe)
    ge: float = 1.0              # inter-stage gain
    fs_v: float = FS_V
    source: str = "ideal"

    def gain(self, name, cap):
        return self.k[name] / (self.caps[cap] * self.fs)

    def matrices(self):
        """Per-clock matrices of the state equations (module docstring): x' = A x + bu u +
        Bd [v1, v1r, v2], y = Cy x + du u - kd [v1(n-1), v2(n-1)]; v1 is DAC1's output, v1r the
        ideal level of the same code that forms e1 (DAC2 branches are ideal levels too)."""
        k, ku, g = self.k, self.ku, self.gain
        c4 = self.caps["C4"] * self.fs / self.ge       # e1 = ge (y1 - v1) into kin2
        A = np.zeros((5, 5))
        A[0, 0] = -self.g_fe / (self.caps["C1"] * self.fs)
        A[1, 0], A[1, 2] = g("kg1", "C2"), -g("kr1", "C2")
        A[2, 1] = g("kg2", "C3")
        A[3, :3] = k["kin2"] / c4 * np.array([k["kff1"], k["kff2"], k["kff3"]]) / ku
        A[3, 4] = -g("kr2", "C4")
        A[4, 3] = g("kg4", "C5")
        bu = np.array([g("kin1", "C1"), 0, 0, k["kin2"] / c4 * k["kff0"] / ku, 0])
        Bd = np.zeros((5, 3))           # columns: DAC1, the inter-stage replica of v1, DAC of stage 2
        Bd[0, 0] = -g("kfb1", "C1")
        Bd[3, 1] = -k["kin2"] / c4 * (1 + k["kd1"] / ku)
        Bd[3, 2] = -g("kfb2", "C4")
        Cy = np.zeros((2, 5))
        Cy[0, :3] = np.array([k["kff1"], k["kff2"], k["kff3"]]) / ku
        Cy[1, 3:] = np.array([k["kg5"], k["kff5"]]) / ku
        du = np.array([k["kff0"] / ku, 0.0])
        kd = np.array([k["kd1"], k["kd2"]]) / ku
        return dict(A=A, bu=bu, Bd=Bd, Cy=Cy, du=du, kd=kd)

    def with_gain_error(self, name, rel):
        """The same loop with one analog coefficient off by ``rel`` (e.g. +0.01)."""
        if name == "ge":
            return replace(self, ge=self.ge * (1 + rel))
        if name not in self.k:
            raise LoopError(f"{name!r} is not a coefficient of the loop; use one of {', '.join(self.k)}")
        return replace(self, k={**self.k, name: self.k[name] * (1 + rel)})


def ntf_target(zeros, hinf, grid=8192):
    """Poles of a maximally flat NTF with the given zeros and out-of-band gain ``hinf``.

    NTF(z) = prod(z - z_i) / prod(z - p_i), p_i the poles of a Butterworth high-pass whose
    corner is bisected until max |NTF(e^jw)| = hinf (Schreier, "An empirical study of high-order
    single-bit delta-sigma modulators", IEEE TCAS-II 40(8), 1993: the maximally flat choice).
    """
    zeros = np.asarray(zeros, complex)
    order = len(zeros)
    w = np.linspace(0, np.pi, grid)
    ez = np.exp(1j * w)

    def peak(wn):
        _, p, _ = signal.butter(order, wn, "highpass", output="zpk")
        h = np.prod(ez[:, None] - zeros[None, :], 1) / np.prod(ez[:, None] - p[None, :], 1)
        return np.abs(h).max(), p

    if not 1.0 < hinf < 2 ** order:
        raise LoopError(f"H_inf = {hinf}: give 1 < H_inf < {2 ** order} for an order-{order} NTF")
    lo, hi = 1e-4, 0.999
    for _ in range(100):            # a fixed count: the corner to 2^-100 of the interval
        mid = 0.5 * (lo + hi)
        if peak(mid)[0] < hinf:
            lo = mid
        else:
            hi = mid
    return zeros, peak(lo)[1]


def _impulse(num, den, n):
    x = np.zeros(n)
    x[0] = 1.0
    return signal.lfilter(num, den, x)


def realize(A, b, tau, zeros, poles, direct, n=24):
    """Feed-forward weights c (and the DAC2 gain kd) that make the sampled loop equal the target.

    With y[n] = c x[n] - kd d[n-1] and eq. (1) of ``discrete``, the loop's pulse response
    -y[n] must equal the impulse response of L = (D - N)/N, NTF = N/D (Schreier & Temes,
    "Understanding Delta-Sigma Data Converters", 2005, sec. 8.2: the sampled pulse response
    defines the DT equivalent). Linear in (c, kd): solved by least squares over n samples, and
    the residual must vanish (else the target is not realizable with these states).
    """
    N = np.real(np.poly(zeros))
    D = np.real(np.poly(poles))
    lt = _impulse(D - N, N, n + 1)[1:]
    Phi, G0, G1 = discretize(A, b, tau)
    x = np.zeros((n + 1, len(b)))
    x[1] = G0
    if n > 1:
        x[2] = Phi @ G0 + G1
    for i in range(3, n + 1):
        x[i] = Phi @ x[i - 1]
    M = -x[1:]
    if direct:
        e1 = np.zeros((n, 1))
        e1[0] = 1.0
        M = np.hstack([M, e1])
    sol, *_ = np.linalg.lstsq(M, lt, rcond=None)
    res = np.abs(M @ sol - lt).max() / np.abs(lt).max()
    if res > 1e-9:
        raise LoopError(f"target NTF not realizable at tau = {tau} (residual {res:.1e})")
    return (sol[:-1], sol[-1]) if direct else (sol, 0.0)


def build(tau=0.5, hinf=HINF, table=None, frontend=None):
    """The Loop at excess loop delay ``tau`` (clocks): Table I rescaled (``kiln.coeffs``), the
    synthesised branches of the module docstring, and optionally a measured front end
    (``frontend``: dict with gm in uA/V, dc_gain in dB, a3 in 1/V^2, c_int in pF, t_fe_ns in
    ns, source; ``sdm.frontend.load``)."""
    if not 0.0 < tau <= 1.0:
        raise LoopError(f"excess loop delay tau = {tau} clocks: the DAC2 branch needs 0 < tau <= 1")
    if table is None:
        t0 = coeffs.load()
        table = coeffs.rescale(t0, t0.target_fs_hz)
    fs = table.fs_hz
    ku = table.ku
    if ku is None:
        raise LoopError(f"{table.path}: entry 'ku_uA_per_V' missing; the summing nodes are loaded "
                        "by 1/ku (Table I: 190)")
    k = {n: table.coeffs[n].k for n in KEPT}
    k["kg2"] = table.coeffs["kg2"].k / X3_SCALE
    k["kr1"] = table.coeffs["kr1"].k * X3_SCALE
    caps = dict(table.caps)
    origin = {n: "Table I" for n in KEPT}
    origin.update({n: f"Table I, x3 scaled by {X3_SCALE:g}" for n in SCALED})
    # the state equations come from Loop.matrices alone: a provisional loop (synthesised
    # branches at zero) gives each stage's filter block and DAC column
    loop = Loop(fs=fs, tau=tau, caps=caps, k={**k, **{n: 0.0 for n in SYNTH}}, origin=origin,
                ku=ku, ntf=(), ge=inter_stage_gain(tau))
    m = loop.matrices()
    blocks = ((m["A"][:3, :3], m["Bd"][:3, 0]), (m["A"][3:, 3:], m["Bd"][3:, 2]))
    ntf, sol = [], []
    for st, ((A, bd), h) in enumerate(zip(blocks, hinf), 1):
        w = np.abs(np.linalg.eigvals(A).imag).max()            # the resonator, rad per clock
        if w >= math.pi:
            raise LoopError(f"{table.path}: the stage-{st} resonator sits at {w / (2 * math.pi) * fs / 1e6:.1f} "
                            f"MHz, past half the clock ({fs / 2e6:g} MHz): its NTF zero would alias; "
                            "check the resonator coefficients against Table I")
        z = np.exp(np.linalg.eigvals(A).astype(complex))       # zeros = e^{poles of the filter}
        z = np.where(np.abs(z.imag) < 1e-12, z.real, z)
        ntf.append(ntf_target(z, h))
        sol.append(realize(A, bd, tau, *ntf[-1], direct=True))
    (c1, kd1), (c2, kd2) = sol
    k.update(kff0=ku * k["kin1"] / k["kfb1"], kff1=ku * c1[0], kff2=ku * c1[1], kff3=ku * c1[2],
             kd1=ku * kd1, kg5=ku * c2[0], kff5=ku * c2[1], kd2=ku * kd2)
    origin.update({n: "synthesised" for n in SYNTH})
    loop = replace(loop, k=k, origin=origin, ntf=tuple(ntf))
    worst = max(np.abs(p).max() for p in closed_loop_poles(loop))
    if worst >= 1:
        raise LoopError(f"{table.path}: the synthesised loop is unstable (max |pole| {worst:.3f}); "
                        "check the coefficients against Table I")
    if frontend:
        # the measured block in stage 1's first integrator: kin1, its leak, its cubic, the
        # capacitance its outputs integrate on (C1 measured; the loop was synthesised for Table
        # I's C1, and kfb1 is the DAC's, so a C1 off the design moves both kin1/C1 and kfb1/C1)
        # and its pole; everything else stays as synthesised
        gm = frontend["gm"] * 1e-6
        src = frontend["source"]
        loop = replace(loop, k={**loop.k, "kin1": gm}, g_fe=gm / 10 ** (frontend["dc_gain"] / 20),
                       a3=frontend["a3"], caps={**loop.caps, "C1": frontend["c_int"] * 1e-12},
                       t_fe=frontend["t_fe_ns"] * 1e-9, source=src,
                       origin={**loop.origin, "kin1": src})
    return loop


def zeros_hz(loop, stage):
    """NTF zero frequencies (Hz, signed, sorted) of stage 1 or 2: the angles of e^{eig(A)} of the
    stage's own states, i.e. of the loop the model simulates (a leaky front end moves z = 1)."""
    sl = slice(0, 3) if stage == 1 else slice(3, 5)
    ev = np.linalg.eigvals(loop.matrices()["A"][sl, sl])
    return np.sort(ev.imag / (2 * np.pi) * loop.fs)


def _closed(loop, stage):
    """Each stage's sampled closed loop with the quantizer as a unit gain plus error q:
    state [x, d(n-1)], d(n) = y(n) + q(n); returns (M, B, C) of s' = M s + B q, d = C s + q."""
    m = loop.matrices()
    st, sl = (0, slice(0, 3)) if stage == 1 else (1, slice(3, 5))
    Phi, G0, G1 = discretize(m["A"][sl, sl], m["Bd"][sl, 2 * st], loop.tau)
    c, kd = m["Cy"][st, sl], m["kd"][st]
    n = len(c)
    M = np.zeros((n + 1, n + 1))
    M[:n, :n] = Phi + np.outer(G0, c)
    M[:n, n] = G1 - G0 * kd
    M[n, :n] = c
    M[n, n] = -kd
    B = np.append(G0, 1.0)
    C = np.append(c, -kd)
    return M, B, C


def closed_loop_poles(loop):
    """Eigenvalues of each stage's sampled closed loop, from the loop's own matrices (what the
    model simulates, not the target)."""
    return [np.linalg.eigvals(_closed(loop, s)[0]) for s in (1, 2)]


def ntf_response(loop, stage, w):
    """NTF of one stage at normalized frequencies w (rad/clock), from the loop's matrices."""
    M, B, C = _closed(loop, stage)
    eye = np.eye(len(M))
    return np.array([1.0 + C @ np.linalg.solve(np.exp(1j * wi) * eye - M, B) for wi in w])
