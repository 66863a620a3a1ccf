"""The sample loop (sdm.engine) and the cancellation (sdm.cancel): bit-exactness, an independent
replay, DWA, overload and bad input, the cancellation filters and the SQNR against the linear
model."""
import hashlib
from pathlib import Path

import numpy as np
import pytest
import yaml

from kiln import FIXTURES, load_yaml
from sdm import cancel, discrete, engine, loop, report, spectrum

REF = yaml.safe_load((Path(__file__).parent / "cases" / "sdm" / "reference.yaml").read_text())
TONE, DBFS = spectrum.tone_from_fixture(load_yaml(FIXTURES / "test_tone.yaml"))
A_TONE = TONE.full_scale_v * 10 ** (DBFS / 20)


@pytest.fixture(scope="module", params=loop.TAUS)
def lp(request):
    return loop.build(request.param)


def _hash(codes):
    return hashlib.sha256(codes.astype(np.int8).tobytes()).hexdigest()


@pytest.mark.item("model.bit_exact")
def test_reference_and_compiled_bit_identical():
    """The plain per-sample reference and the numba loop give identical codes, overload counts
    and state maxima over 2^16 clocks (mismatched elements, DWA on: every branch taken)."""
    lp = loop.build(0.5)
    kw = dict(mismatch=0.006, dwa=True, seed=3)
    a = engine.simulate(lp, A_TONE, TONE.omega, 1 << 16, impl="reference", **kw)
    b = engine.simulate(lp, A_TONE, TONE.omega, 1 << 16, impl="compiled", **kw)
    assert np.array_equal(a.codes, b.codes)
    assert a.overload == b.overload
    assert np.array_equal(a.xmax, b.xmax)


def test_codes_sha256_fixture():
    """A fixed input gives the codes whose SHA-256 the fixture holds, twice."""
    ref = REF["codes_sha256"]
    lp = loop.build(ref["tau"])
    amp = TONE.full_scale_v * 10 ** (ref["dbfs"] / 20)
    h = [_hash(engine.simulate(lp, amp, TONE.omega, ref["nsamp"], mismatch=ref["mismatch"],
                               dwa=ref["dwa"], seed=ref["seed"]).codes) for _ in range(2)]
    assert h[0] == h[1] == ref["h"]


def _replay(lp, amp, nsamp, mismatch, dwa, seed, codes):
    """Independent replay of the loop from its codes: numpy matrix products, thresholds by
    searchsorted, DWA by an explicit list of the elements switched on. Returns the codes the
    replay's quantizer gives, and the distance of each y from its nearest threshold."""
    m = lp.matrices()
    Phi, G0, G1 = discrete.discretize(m["A"], m["Bd"], lp.tau)
    a = engine.prepare(lp, amp, TONE.omega, nsamp, mismatch, seed)
    W = a["w"].reshape(nsamp, 5)
    uy = a["uy"]
    step = 2 * lp.fs_v / 15
    thr = (np.arange(1, 16) - 8) * step
    rng = np.random.default_rng(seed)
    weights = [1 + mismatch * rng.standard_normal(15) for _ in range(2)]
    ptr = [0, 0]
    x, prev, r2prev = np.zeros(5), np.zeros(3), 0.0
    out, gap = np.zeros((nsamp, 2), int), np.zeros((nsamp, 2))
    for n in range(nsamp):
        # DAC2 branches read the ideal level of the previous code (the engine's docstring)
        y = np.array([m["Cy"][0] @ x + uy[n] - m["kd"][0] * prev[1], m["Cy"][1] @ x - m["kd"][1] * r2prev])
        out[n] = np.searchsorted(thr, y, side="right")
        gap[n] = [np.abs(thr - v).min() for v in y]
        v = []
        for st in (0, 1):
            d = codes[n, st]
            on = [(ptr[st] + i) % 15 for i in range(d)] if dwa else list(range(d))
            if dwa:
                ptr[st] = (ptr[st] + d) % 15
            sel = np.zeros(15, bool)
            sel[on] = True
            v.append(lp.fs_v / 15 * (weights[st][sel].sum() - weights[st][~sel].sum()))
        r1 = lp.fs_v / 15 * (2 * codes[n, 0] - 15)
        vv = np.array([v[0], r1, v[1]])
        x = Phi @ x + G0 @ vv + G1 @ prev + W[n]
        prev = vv
        r2prev = lp.fs_v / 15 * (2 * codes[n, 1] - 15)
    return out, gap


@pytest.mark.parametrize("dwa", [False, True])
def test_independent_replay(lp, dwa):
    """Every code the engine chose is the one an independent replay's 16-level mid-rise
    quantizer chooses (thresholds (k - 8) D, k = 1..15, D = 2 FS / 15), with 0.6 % mismatched
    elements, thermometer or DWA selection: a swapped sign, a shifted threshold (an edge) or a
    wrong element weight changes codes. y within 1e-9 V of a threshold (rounding order) is
    excused; none is expected."""
    n = 3000
    r = engine.simulate(lp, A_TONE, TONE.omega, n, mismatch=0.006, dwa=dwa, seed=2)
    out, gap = _replay(lp, A_TONE, n, 0.006, dwa, 2, r.codes)
    bad = (out != r.codes) & (gap > 1e-9)
    assert not bad.any(), f"{bad.sum()} codes differ, first at {np.argwhere(bad)[0]}"
    assert set(np.unique(r.codes)) <= set(range(16))


def test_dwa_improves_sqnr():
    """Under 0.6 % unit-element mismatch (5 seeds), DWA raises the mean SQNR at the test tone by
    more than 3 dB and the worst seed too; ideal elements beat both."""
    lp = loop.build(0.5)
    f = cancel.filters(lp)
    (_, _, ideal, _), (_, _, off, off_lo), (_, _, on, on_lo) = report.dwa_table(lp, f, TONE, DBFS)
    assert on > off + 3 and on_lo > off_lo
    assert ideal > on


def test_amplitude_past_full_scale():
    lp = loop.build(0.5)
    with pytest.raises(loop.LoopError, match="past full scale"):
        engine.simulate(lp, 0.51, TONE.omega, 100)
    for bad in (-0.1, float("nan")):
        with pytest.raises(loop.LoopError, match="amplitude"):
            engine.simulate(lp, bad, TONE.omega, 100)


def test_overload_reported_not_silent():
    """At 0 dBFS (past the DAC's reach, kfb1/kin1 = -1.3 dBFS) the run reports overloads and
    the report marks it; the sweep's peak comes from runs that do not overload."""
    lp = loop.build(0.5)
    f = cancel.filters(lp)
    s, r = report.run_tone(lp, f, TONE, 0.0)
    assert r.overload[0] > 0.01 * len(r.codes) and report.overloaded(r)
    s, r = report.run_tone(lp, f, TONE, DBFS)
    assert r.overload == (0, 0) and not report.overloaded(r)


def test_unstable_loop_reported():
    """A loop made unstable (DAC2 gain x5) is refused by the cancellation and overloads on most
    clocks when simulated: an error or a reported overload, never a number."""
    bad = loop.build(0.5).with_gain_error("kd1", 4.0)
    with pytest.raises(loop.LoopError, match="unstable"):
        cancel.filters(bad)
    r = engine.simulate(bad, A_TONE, TONE.omega, 4000)
    assert min(r.overload) > 0.5 * 4000 and report.overloaded(r)
    with pytest.raises(loop.LoopError, match="not a coefficient"):
        loop.build(0.5).with_gain_error("kzz", 0.01)


def test_leak_ideal_and_perturbed(lp):
    """With the analog loop the filters came from, stage 1's error reaches the output 200 dB
    below stage 2's shaped error (round-off); with kg2 1 % off it is within 60 dB of it: the
    check sees a leak."""
    f = cancel.filters(lp)
    assert report.leak_db(f, lp, TONE) < -200
    assert report.leak_db(f, lp.with_gain_error("kg2", 0.01), TONE) > -60


def test_filters_structure_and_frozen(lp):
    """N1, N2 have the loop's NTF zeros as roots (1e-9); the q2 path is -N1 N2 / g; h1, h2 equal
    the frozen reference (rtol 1e-6, atol 1e-9)."""
    f = cancel.filters(lp)
    z1 = np.exp(2j * np.pi * loop.zeros_hz(lp, 1) / lp.fs)
    z2 = np.exp(2j * np.pi * loop.zeros_hz(lp, 2) / lp.fs)
    np.testing.assert_allclose(np.abs(np.polyval(f.n1, z1)), 0, atol=1e-9)
    np.testing.assert_allclose(np.abs(np.polyval(f.n2, z2)), 0, atol=1e-9)
    np.testing.assert_allclose(f.noise, -np.convolve(f.n1, f.n2) / f.g, rtol=1e-12)
    ref = REF[f"tau_{lp.tau:g}"]
    np.testing.assert_allclose(f.h1, ref["h1"], rtol=1e-6, atol=1e-9)
    np.testing.assert_allclose(f.h2, ref["h2"], rtol=1e-6, atol=1e-9)


def test_sqnr_against_linear_model(lp):
    """Simulated SQNR at the test tone against the linear-model prediction (white q2 of
    variance D^2/12 through -N1 N2 / g, integrated over the band): within 1 dB at both delays
    (a factor of 2 in noise power is 3 dB). And the frozen figure, to 0.01 dB (deterministic)."""
    f = cancel.filters(lp)
    s, r = report.run_tone(lp, f, TONE, DBFS)
    pred = spectrum.predicted(f.noise, TONE, A_TONE, 2 * lp.fs_v / 15)
    assert abs(s - pred) < 1.0
    assert s == pytest.approx(REF[f"tau_{lp.tau:g}"]["sqnr_tone_db"], abs=0.01)


def test_signal_gain_and_sign(lp):
    """The output carries the input at unit gain (within 0.1 dB) and the right sign: a least-
    squares fit of a sin + b cos at the tone gives a > 0 and a phase lag under 10 degrees."""
    f = cancel.filters(lp)
    r = engine.simulate(lp, A_TONE, TONE.omega, TONE.settle + TONE.n_fft)
    out = cancel.combine(f, r.codes, lp.fs_v)[TONE.settle:]
    n = np.arange(TONE.settle, TONE.settle + TONE.n_fft)
    M = np.column_stack([np.sin(TONE.omega * n), np.cos(TONE.omega * n)])
    (a, b), *_ = np.linalg.lstsq(M, out, rcond=None)
    assert 20 * np.log10(np.hypot(a, b) / A_TONE) == pytest.approx(0, abs=0.1)
    assert a > 0 and abs(np.degrees(np.arctan2(b, a))) < 10
