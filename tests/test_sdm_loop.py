"""The loop read from Table I of the seed paper, "A 12-bit@40MS/s Gm-C Cascade 3-2 Continuous-Time Sigma-Delta Modulator" (sdm.loop): zeros,
synthesis, stability, bad input."""
import math
from pathlib import Path

import numpy as np
import pytest
import yaml

from kiln import coeffs
from sdm import loop

REF = yaml.safe_load((Path(__file__).parent / "cases" / "sdm" / "reference.yaml").read_text())
CASES = Path(__file__).parent / "cases" / "coefficients"


@pytest.fixture(scope="module", params=loop.TAUS)
def lp(request):
    return loop.build(request.param)


def test_zeros_from_table_products(lp):
    """NTF zeros against the hand formula f = sqrt(kg kr / (C C)) / (2 pi) with Table I's own
    (unscaled) values from kiln.coeffs: 9.263 and 5.480 MHz, to 1e-9 relative; and the frozen
    figures to 0.5 kHz."""
    t = coeffs.rescale(coeffs.load(), 120e6)
    k, c = {n: v.k for n, v in t.coeffs.items()}, t.caps
    f1 = math.sqrt(k["kg2"] * k["kr1"] / (c["C2"] * c["C3"])) / (2 * math.pi)
    f2 = math.sqrt(k["kg4"] * k["kr2"] / (c["C4"] * c["C5"])) / (2 * math.pi)
    z1, z2 = loop.zeros_hz(lp, 1), loop.zeros_hz(lp, 2)
    np.testing.assert_allclose(z1, [-f1, 0.0, f1], rtol=1e-9, atol=1e-3)
    np.testing.assert_allclose(z2, [-f2, f2], rtol=1e-9)
    np.testing.assert_allclose(sorted({abs(round(z / 1e6, 3)) for z in z1}),
                               REF["ntf_zeros_mhz"]["stage1"], atol=5e-4)
    np.testing.assert_allclose(sorted({abs(round(z / 1e6, 3)) for z in z2}),
                               REF["ntf_zeros_mhz"]["stage2"], atol=5e-4)


def test_near_schreier_optimum(lp):
    """The Table I zeros sit at Schreier's optimal 5th-order zeros for OSR 6 (roots of the
    order-5 Legendre-type optimum: 0, +-0.5385, +-0.9062 of the band edge) within 2.5 %."""
    z = sorted({abs(f) for f in np.r_[loop.zeros_hz(lp, 1), loop.zeros_hz(lp, 2)]})
    np.testing.assert_allclose(np.array(z[1:]) / 10e6, [0.5385, 0.9062], rtol=0.025)


def test_synthesised_frozen(lp):
    """Synthesised coefficients against the frozen reference: rtol 1e-6 (a changed target NTF,
    delay or state scaling moves them by percents)."""
    ref = REF[f"tau_{lp.tau:g}"]
    for n, v in ref["synthesised_uA_per_V"].items():
        np.testing.assert_allclose(lp.k[n] * 1e6, v, rtol=1e-6, err_msg=n)
    assert lp.ge == ref["ge"]


def test_poles_and_hinf(lp):
    """max |pole| < 1 and H_inf = the targets (2.5, 2.0) to 1e-3, computed from the loop's own
    discretised matrices (not from the target)."""
    w = np.linspace(0, np.pi, 8193)
    for st, p in enumerate(loop.closed_loop_poles(lp), 1):
        assert np.abs(p).max() < 0.7
        h = np.abs(loop.ntf_response(lp, st, w)).max()
        assert h == pytest.approx(loop.HINF[st - 1], abs=1e-3)


def test_ntf_same_at_both_delays():
    """The synthesis makes the sampled loop independent of the delay: the NTFs at tau = 0.5 and
    1 agree to 1e-9 at 64 frequencies."""
    w = np.linspace(0.01, np.pi, 64)
    a, b = loop.build(0.5), loop.build(1.0)
    for st in (1, 2):
        np.testing.assert_allclose(loop.ntf_response(a, st, w), loop.ntf_response(b, st, w),
                                   rtol=1e-9, atol=1e-12)


def test_literal_reading_unstable():
    """Deviation 1's reason: Table I's kff1..kff3 (4, 2, 5 ku, summing load 1/ku) on x1..x3 give
    a stage-1 pole outside the unit circle at every DAC2 gain from 0 to 3 ku, tau 0.5 and 1."""
    for tau in (0.5, 1.0):
        lp = loop.build(tau)
        for kd in np.linspace(0, 3, 13):
            k = dict(lp.k, kff1=4 * lp.ku, kff2=2 * lp.ku, kff3=5 * lp.ku * loop.X3_SCALE, kd1=kd * lp.ku)
            bad = loop.Loop(**{**lp.__dict__, "k": k})
            assert np.abs(loop.closed_loop_poles(bad)[0]).max() > 1.0, (tau, kd)


def test_every_coefficient_has_an_origin(lp):
    assert set(lp.k) == set(loop.KEPT + loop.SCALED + loop.SYNTH)
    assert all(lp.origin[n] for n in lp.k)
    names = " ".join(d[0] for d in loop.DEVIATIONS)
    for n in loop.SYNTH + loop.SCALED + ("kg3", "ge"):
        assert n in names or n[:3] in names, n


@pytest.mark.parametrize("case", ["malformed_yaml.yaml", "missing_entry.yaml", "non_numeric.yaml"])
def test_malformed_coefficient_file(case):
    """A malformed coefficient file stops the model with kiln.coeffs' message naming the file."""
    with pytest.raises(coeffs.CoefficientError, match=str(CASES / case).replace(".", r"\.")):
        loop.build(0.5, table=coeffs.rescale(coeffs.load(CASES / case), 120e6))


def test_missing_ku(tmp_path):
    doc = yaml.safe_load(coeffs.COEFF_FILE.read_text())
    doc["coefficients"] = {n: ({"uA_per_V": 190 * v["ku"], "cap": v["cap"]} if "ku" in v else v)
                           for n, v in doc["coefficients"].items()}
    del doc["ku_uA_per_V"]
    p = tmp_path / "no_ku.yaml"
    p.write_text(yaml.safe_dump(doc))
    with pytest.raises(loop.LoopError, match="ku_uA_per_V"):
        loop.build(0.5, table=coeffs.rescale(coeffs.load(p), 120e6))


def test_aliased_resonator_file(tmp_path):
    """A coefficient file whose stage-1 resonator sits past half the clock: the model says so
    and names the file instead of printing a number."""
    doc = yaml.safe_load(coeffs.COEFF_FILE.read_text())
    doc["coefficients"]["kg2"]["ku"] = 400
    p = tmp_path / "unstable.yaml"
    p.write_text(yaml.safe_dump(doc))
    with pytest.raises(loop.LoopError, match=f"{p}.*stage-1 resonator.*past half the clock"):
        loop.build(0.5, table=coeffs.rescale(coeffs.load(p), 120e6))


@pytest.mark.parametrize("tau", [0.0, -0.1, 1.2])
def test_bad_delay(tau):
    with pytest.raises(loop.LoopError, match="0 < tau <= 1"):
        loop.build(tau)


def test_bad_hinf():
    with pytest.raises(loop.LoopError, match="H_inf"):
        loop.build(0.5, hinf=(0.9, 2.0))
