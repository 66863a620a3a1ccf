"""Table I coefficients of the seed paper, "A 12-bit@40MS/s Gm-C Cascade 3-2 Continuous-Time
Sigma-Delta Modulator", rescaled 240 MHz -> 120 MHz with k/(C*fs) kept."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from kiln import ROOT, coeffs

CASES = Path(__file__).parent / "cases" / "coefficients"


@pytest.fixture(scope="module")
def pair():
    old = coeffs.load()
    return old, coeffs.rescale(old, 120e6)


def test_c1_is_7p30_pf(pair):
    assert pair[1].caps["C1"] * 1e12 == pytest.approx(7.30, abs=0.005)


def test_k_over_c_fs_kept(pair):
    old, new = pair
    for name in old.coeffs:
        np.testing.assert_allclose(new.gain(name), old.gain(name), rtol=1e-12, err_msg=name)


def test_kin1_unchanged(pair):
    assert pair[1].coeffs["kin1"].k * 1e6 == pytest.approx(852, rel=1e-12)


def test_frozen_reference(pair):
    _, new = pair
    ref = yaml.safe_load((CASES / "rescaled_120MHz.yaml").read_text())
    assert new.fs_hz == float(ref["fs_hz"])
    for c, pf in ref["caps_pF"].items():
        np.testing.assert_allclose(new.caps[c] * 1e12, pf, rtol=1e-9, atol=1e-6, err_msg=c)
    assert set(ref["k_uA_per_V"]) == set(new.coeffs)
    for n, k in ref["k_uA_per_V"].items():
        np.testing.assert_allclose(new.coeffs[n].k * 1e6, k, rtol=1e-9, atol=1e-6, err_msg=n)


def test_printed_table():
    r = subprocess.run([sys.executable, "-m", "kiln.coeffs", "--fs", "120e6"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert lines[0].split()[:3] == ["name", "C", "k"] and "C@240MHz" in lines[0] and "C@120MHz" in lines[0]
    assert len(lines) == 2 + len(coeffs.NAMES)
    assert lines[2].split()[:7] == ["kin1", "C1", "852.0", "3.650", "7.300", "0.972603", "0.972603"]


@pytest.mark.parametrize("case, words", [
    ("does_not_exist.yaml", ["file missing"]),
    ("malformed_yaml.yaml", ["malformed YAML", "fix the syntax"]),
    ("missing_entry.yaml", ["'coefficients.kg3'", "missing", "add it"]),
    ("non_numeric.yaml", ["'coefficients.kg1.ku'", "not a number", "ratio to ku"]),
    ("non_positive.yaml", ["'coefficients.kin1.uA_per_V'", "must be positive", "852"]),
    ("ratio_without_ku.yaml", ["'coefficients.kff0'", "ku_uA_per_V", "add `ku_uA_per_V: 190`"]),
    ("unknown_cap.yaml", ["'coefficients.kg4.cap'", "'C6'", "use one of C1"]),
])
def test_bad_input(case, words):
    path = CASES / case
    with pytest.raises(coeffs.CoefficientError) as e:
        coeffs.load(path)
    msg = str(e.value)
    assert str(path) in msg
    for w in words:
        assert w in msg
    r = subprocess.run([sys.executable, "-m", "kiln.coeffs", str(path)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 2 and msg in r.stderr and not r.stdout
