"""Stage 1's first integrator in open loop: an outside input and an outside DAC1 code sequence.

The brief's invariant drives the behavioural integrator and the extracted transistor
integrator with the same input and DAC bitstream over 32 clocks and holds their outputs
within 2 % of full scale. This is the behavioural side. It runs the closed loop's own
arithmetic: ``engine.prepare`` builds, from ``loop.Loop.matrices``, the exact discretisation
of eq. (1) of ``discrete`` and the input drive of ``engine.tones`` (the front end's cubic and
pole); here the codes come from outside instead of the quantizer, and only the first state is
kept (x1 is driven by u and DAC1 alone: the matrices' first row says so, and it is checked).

    C1 dx1/dt = kin1 H(s) f(u + u_dc) - kfb1 v1 - g_fe x1,   f(u) = u - a3 u^3
    u = a sin(w t + phase)          the input (w in rad per clock, t in clocks from the start)
    v1 = FS/15 (2 d(n) - 15)        on [n + tau, n + 1 + tau): NRZ, the loop's excess delay tau
    before tau of the first clock   the current i_before (A) that holds the integrator at rest

At t = 0 the integrator is at rest with x1 = 0, as a transistor bench starts from its
operating point: before the window its input and current have been steady, the DAC carries
i_before (a bench sets it to gm u(0), so that its DC servo has next to nothing to null) and
u_dc is the constant that makes kin1 f(u(0) + u_dc) = i_before (the model's servo). The front
end's pole starts from that rest too: its steady-state response to the sine is corrected by
the decaying term (f(u(0) + u_dc) - its steady-state value at 0) e^{-t/t_fe}, a tone of
imaginary frequency j/t_fe that ``discrete.sine_drive`` integrates exactly like the others.

``integrate`` returns x1 at each clock edge (one step a clock, the loop's own G0/G1 split at
tau) and on a fine grid of ``sub`` points a clock (the same equations with the time unit
1/sub clock and the DAC's level per sub-step; tau * sub must be whole). Both are exact: they
agree at the clock edges to rounding (tests/test_openloop.py).
"""
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from kiln import load_yaml

from . import engine
from .loop import LEVELS, LoopError

CLOCKS = 32                      # the brief's window
SUB = 16                         # fine-grid points a clock
ELEMENTS = LEVELS - 1


class StimulusError(LoopError):
    pass


@dataclass(frozen=True)
class Stimulus:
    """One input and DAC1 code sequence for the 32-clock comparison (tests/cases/cosim/)."""
    name: str
    amplitude_v: float           # differential peak (V)
    omega: float                 # rad per clock
    phase: float                 # rad at t = 0
    codes: tuple                 # DAC1 codes d(0) .. d(n-1), 0..15
    code_before: int             # d(-1): the code the closed loop held before the window
    source: str = ""             # how it was made

    def u(self, t):
        """The input at t (clocks)."""
        return self.amplitude_v * np.sin(self.omega * np.asarray(t, float) + self.phase)

    def i_rest(self, gm_a):
        """i_before of the module docstring as a bench sets it: gm u(0) (A), for a front end of
        ``gm_a`` (A/V); the model then finds its own rest for it (``rest_dc``)."""
        return gm_a * float(self.u(0.0))

    def doc(self):
        """The stimulus as its file holds it (FIELDS)."""
        return dict(name=self.name, amplitude_v=self.amplitude_v, omega_rad_per_clock=self.omega,
                    phase_rad=self.phase, codes=list(self.codes), code_before=self.code_before,
                    source=self.source)


def level(loop, code):
    """DAC1's ideal level (V) of a code: FS/15 (2 d - 15)."""
    return loop.fs_v / ELEMENTS * (2 * np.asarray(code, float) - ELEMENTS)


FIELDS = ("name", "amplitude_v", "omega_rad_per_clock", "phase_rad", "codes", "code_before",
          "source")


def load_stimulus(path):
    """A Stimulus from a YAML file of tests/cases/cosim/; anything missing, out of range or
    not a number is a StimulusError naming the file and the field."""
    path = Path(path)
    if not path.is_file():
        raise StimulusError(f"{path}: missing; `python -m sdm.openloop --write` writes the "
                            "32-clock stimuli from the model's closed loop")
    try:
        d = load_yaml(path)
    except Exception as e:          # a YAML error of any kind: the file is garbled
        raise StimulusError(f"{path}: not valid YAML ({str(e).splitlines()[0]})") from None
    if not isinstance(d, dict) or sorted(d) != sorted(FIELDS):
        have = sorted(d) if isinstance(d, dict) else type(d).__name__
        raise StimulusError(f"{path}: needs exactly the fields {', '.join(FIELDS)} (has {have})")
    nums = {}
    for k in ("amplitude_v", "omega_rad_per_clock", "phase_rad"):
        v = d[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise StimulusError(f"{path}: {k} {v!r} is not a finite number")
        nums[k] = float(v)
    codes = d["codes"]
    ok = lambda c: isinstance(c, int) and not isinstance(c, bool) and 0 <= c <= ELEMENTS
    if not isinstance(codes, list) or len(codes) != CLOCKS or not all(ok(c) for c in codes):
        raise StimulusError(f"{path}: codes must be {CLOCKS} integers 0..{ELEMENTS} "
                            f"(has {codes!r:.80})")
    if not ok(d["code_before"]):
        raise StimulusError(f"{path}: code_before {d['code_before']!r} is not a code 0..{ELEMENTS}")
    if not 0 <= nums["amplitude_v"] <= 0.5 or not 0 < nums["omega_rad_per_clock"] < math.pi:
        raise StimulusError(f"{path}: amplitude 0..0.5 V and 0 < omega < pi rad a clock")
    return Stimulus(str(d["name"]), nums["amplitude_v"], nums["omega_rad_per_clock"],
                    nums["phase_rad"], tuple(codes), int(d["code_before"]), str(d["source"]))


def rest_dc(loop, stim, i_before):
    """u_dc of the module docstring: kin1 f(u(0) + u_dc) = i_before (Newton, a fixed 60 steps
    from the linear solution)."""
    u0 = float(stim.u(0.0))
    y = i_before / loop.k["kin1"]
    x = y
    for _ in range(60):
        x -= (x - loop.a3 * x ** 3 - y) / (1 - 3 * loop.a3 * x ** 2)
    if not math.isfinite(x) or abs(x - loop.a3 * x ** 3 - y) > 1e-12:
        raise LoopError(f"no rest for the front end at i_before {i_before:.4g} A (a3 {loop.a3:.3g})")
    return x - u0


@dataclass(frozen=True)
class Response:
    """x1 (V) at the clock edges 0..n and on the fine grid t = 0, 1/sub, .. n (clocks)."""
    edges: np.ndarray
    t: np.ndarray
    x: np.ndarray
    sub: int
    u_dc: float
    i_before: float


def _run(loop, stim, u_dc, i_before, sub):
    """x1 on a grid of ``sub`` steps a clock: the loop's matrices with the time unit 1/sub
    clock (``fs * sub``), the DAC's level held over each step (so tau = 0 on the grid, the
    codes placed at tau * sub) or, for sub = 1, the loop's own G0/G1 split at tau."""
    n = len(stim.codes)
    v_before = i_before / loop.k["kfb1"]
    lv = level(loop, stim.codes)
    if sub == 1:
        lp, steps = loop, n
        now, prev = lv, np.concatenate([[v_before], lv[:-1]])
    else:
        shift = loop.tau * sub
        if abs(shift - round(shift)) > 1e-9:
            raise LoopError(f"tau {loop.tau} x sub {sub} is not whole: the DAC edges fall between grid points")
        shift = int(round(shift))
        lp, steps = replace(loop, fs=loop.fs * sub, tau=0.0), n * sub
        now = np.concatenate([[v_before] * shift, np.repeat(lv, sub)[:steps - shift]])
        prev = np.zeros(steps)             # tau = 0 on the grid: G1 = 0
    om = stim.omega / sub
    extra = []
    if lp.t_fe:                            # the pole's start from rest (module docstring)
        x0 = float(stim.u(0.0)) + u_dc
        rest = x0 - lp.a3 * x0 ** 3
        steady = sum(a * math.sin(ph) for a, w, ph in engine.tones(lp, stim.amplitude_v, om,
                                                                   stim.phase, u_dc))
        extra = [(rest - steady, 1j / (lp.t_fe * lp.fs), 0.5 * math.pi)]
    a = engine.prepare(lp, stim.amplitude_v, om, steps, phase=stim.phase, dc=u_dc, extra=extra)
    phi = a["phi"].reshape(5, 5)
    g0, g1 = a["g0"].reshape(5, 3), a["g1"].reshape(5, 3)
    if np.any(phi[0, 1:]):
        raise LoopError("x1 depends on other states: the first integrator is not alone in row 0")
    w = a["w"].reshape(steps, 5)[:, 0]
    x = np.zeros(steps + 1)
    for k in range(steps):
        x[k + 1] = phi[0, 0] * x[k] + g0[0, 0] * now[k] + g1[0, 0] * prev[k] + w[k]
    return x


def integrate(loop, stim, i_before, sub=SUB):
    """The open-loop response of stage 1's first integrator (module docstring) to ``stim``,
    starting at rest with DAC1 carrying ``i_before`` (A) until tau."""
    u_dc = rest_dc(loop, stim, i_before)
    edges = _run(loop, stim, u_dc, i_before, 1)
    x = _run(loop, stim, u_dc, i_before, sub)
    t = np.arange(len(x)) / sub
    return Response(edges, t, x, sub, u_dc, i_before)


# ----------------------------------------------------------------------- the stimuli fixtures
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "cosim"
SWING_V = 0.3                    # Table II: the integrators' differential output swing


def step_codes(d, h):
    """Codes that swing DAC1 across its range about the closed loop's codes ``d``: the
    running sum S of the offsets (codes added to d) is driven to -h, +h, -h, ... clock by
    clock, each offset clipped so the code stays in 0..15. The charge the offsets add stays
    within h codes of the closed loop's, so the integrator swings about its closed-loop path
    instead of running away."""
    out, s = [], 0
    for n, c in enumerate(d):
        target = -h if n % 2 == 0 else h
        o = min(max(target - s, -c), ELEMENTS - c)
        out.append(c + o)
        s += o
    return out


def widest(lp, st, base):
    """``st`` with the codes ``step_codes(base, h)`` for the largest h for which the model
    ``lp``'s x1, started at rest (``Stimulus.i_rest`` of kin1), stays within Table II's swing;
    and that h."""
    for h in range(ELEMENTS, 0, -1):          # a fixed count: the largest h that fits
        out = replace(st, codes=tuple(step_codes(base, h)))
        if np.abs(integrate(lp, out, out.i_rest(lp.k["kin1"])).x).max() <= SWING_V:
            return out, h
    raise LoopError(f"{st.name}: no step pattern keeps x1 within Table II's {SWING_V} V")


def stimuli(tone, dbfs, tau=0.5):
    """The three 32-clock stimuli (Stimulus), from a closed-loop run of the ideal model
    (``loop.build``) at the fixture tone. ``tone``: its DAC1 codes d(settle) .. d(settle + 31),
    the code before and the input's phase at clock ``settle``. ``step``: the same input, and
    ``step_codes`` of those codes at the largest h for which the ideal model's x1, started at
    rest, stays within Table II's 0.3 V (``widest``). ``dac``: no input, and ``step_codes``
    about 7, 8, 7, 8, ... likewise: the DAC path alone (what the input path adds is then the
    difference)."""
    from . import loop as _loop
    lp = _loop.build(tau)
    amp = tone.full_scale_v * 10 ** (dbfs / 20)
    n0 = tone.settle
    r = engine.simulate(lp, amp, tone.omega, n0 + CLOCKS)
    d = [int(c) for c in r.codes[n0:n0 + CLOCKS, 0]]
    phase = float(math.remainder(tone.omega * n0, 2 * math.pi))
    src = (f"sdm.openloop.stimuli: the ideal model (loop.build({tau:g})) in closed loop at the "
           f"tone fixture ({dbfs:g} dBFS, {tone.cycles} cycles in {tone.n_fft}), DAC1 codes of "
           f"clocks {n0}..{n0 + CLOCKS - 1}")
    tone_st = Stimulus("tone", amp, tone.omega, phase, tuple(d), int(r.codes[n0 - 1, 0]), src)
    step, h = widest(lp, replace(tone_st, name="step"), d)
    step = replace(step, source=src + f"; step_codes(h = {h}): the DAC swings across its range, "
                   f"x1 within {SWING_V} V")
    mid = [ELEMENTS // 2, ELEMENTS // 2 + 1] * (CLOCKS // 2)      # zero mean
    dac, h = widest(lp, Stimulus("dac", 0.0, tone.omega, phase, (), mid[-1]), mid)
    dac = replace(dac, source=f"sdm.openloop.stimuli: no input; step_codes(h = {h}) about the "
                  f"codes {mid[0]}, {mid[1]}, {mid[0]}, ... (zero mean): the DAC path alone, x1 "
                  f"within {SWING_V} V")
    return [tone_st, step, dac]


def write_cases(folder=None):
    """Write tests/cases/cosim/{tone,step,dac}.yaml (``stimuli`` at the tone fixture)."""
    import yaml
    from kiln import FIXTURES
    from .spectrum import tone_from_fixture
    tone, dbfs = tone_from_fixture(load_yaml(FIXTURES / "test_tone.yaml"))
    folder = Path(folder or CASES)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for s in stimuli(tone, dbfs):
        p = folder / f"{s.name}.yaml"
        head = ("# A 32-clock stimulus of the model-vs-transistor comparison (brief invariant), "
                "written by\n# `python -m sdm.openloop --write`; tests/test_openloop.py checks "
                "it against a fresh run.\n")
        p.write_text(head + yaml.safe_dump(s.doc(), sort_keys=False, default_flow_style=None,
                                           width=100))
        paths.append(p)
    return paths


NAMES = ("tone", "step", "dac")


def cases(folder=None):
    """The committed stimuli (tests/cases/cosim/, or ``folder``), in a fixed order."""
    folder = Path(folder or CASES)
    return [load_stimulus(folder / f"{n}.yaml") for n in NAMES]


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true", help="write tests/cases/cosim/*.yaml")
    a = ap.parse_args()
    if a.write:
        for p in write_cases():
            print(p)
    else:
        for s in cases():
            print(s.name, s.codes, s.code_before)


# ----------------------------------------------------------------------- the comparison
FS_PCT = 100.0                   # figures in % of the DAC's full-scale reference (loop.FS_V)
TERMS = (("gm", "kin1 = the measured gm, not Table I's 852 uA/V"),
         ("c_int", "C1 = the measured capacitance, not Table I's 7.3 pF"),
         ("leak", "the leak gm / DC gain"),
         ("cubic", "the cubic a3 from HD3"),
         ("pole", "the front end's pole t_fe"))


def design(fe, term, table_gm_ua, table_c_pf):
    """The front-end figures ``fe`` with one of them put back at its design value."""
    return {**fe, **{"gm": {"gm": table_gm_ua}, "c_int": {"c_int": table_c_pf},
                     "leak": {"dc_gain": math.inf}, "cubic": {"a3": 0.0},
                     "pole": {"t_fe_ns": 0.0}}[term]}


def compare(fe, stim, t_s, x_tr, i_before, tau=0.5):
    """The model against a transistor run of ``stim``: ``t_s``, ``x_tr`` its differential output
    (V) on the fine grid (s from the window's start), ``i_before`` the current its bench DAC
    carried before tau (A). Returns, in % of full scale (loop.FS_V, 0.5 V: the DAC's reference,
    which the brief's 2 % is of): ``fine`` the largest difference over the grid, ``edges`` the
    largest at the clock edges, ``ideal`` the same for the model with every front-end figure at
    its design value, and ``split``: for each term of TERMS, the largest change of the model's
    output when that one figure is put back at its design value (what the model would miss
    without reading it). The grid must be the model's: sub points a clock, 32 clocks."""
    from . import loop as _loop
    lp0 = _loop.build(tau)
    full = _loop.build(tau, frontend=fe)
    r = integrate(full, stim, i_before)
    t_s, x_tr = np.asarray(t_s, float), np.asarray(x_tr, float)
    if len(t_s) != len(r.t) or np.abs(t_s * lp0.fs - r.t).max() > 1e-6:
        raise LoopError(f"transistor grid: {len(t_s)} points, not the model's {len(r.t)} "
                        f"({r.sub} a clock over {len(stim.codes)} clocks)")
    if not np.all(np.isfinite(x_tr)):
        raise LoopError("transistor output is not finite")
    pct = FS_PCT / lp0.fs_v
    d = x_tr - r.x
    out = {"fine": float(np.abs(d).max() * pct), "edges": float(np.abs(d[::r.sub]).max() * pct),
           "fine_at_clock": float(r.t[np.argmax(np.abs(d))]), "u_dc_v": r.u_dc,
           "x_range_v": [float(x_tr.min()), float(x_tr.max())]}
    gm0, c0 = lp0.k["kin1"] * 1e6, lp0.caps["C1"] * 1e12
    ideal = integrate(_loop.build(tau, frontend={**fe, "gm": gm0, "c_int": c0, "dc_gain": math.inf,
                                                  "a3": 0.0, "t_fe_ns": 0.0}), stim, i_before)
    out["ideal"] = float(np.abs(x_tr - ideal.x).max() * pct)
    out["split"] = {}
    for term, _ in TERMS:
        alt = integrate(_loop.build(tau, frontend=design(fe, term, gm0, c0)), stim, i_before)
        out["split"][term] = float(np.abs(alt.x - r.x).max() * pct)
    return out
