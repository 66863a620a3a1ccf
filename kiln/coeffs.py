"""Loop-filter coefficients (Table I of the reference paper) and their rescaling to a new clock.

Usage: python -m kiln.coeffs [--fs 120e6] [file]
"""
import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import yaml

from . import ROOT

COEFF_FILE = ROOT / "data" / "coefficients.yaml"
CAPS = ("C1", "C2", "C3", "C4", "C5")
NAMES = ("kin1", "kfb1", "kff0", "kff1", "kff2", "kff3", "kg1", "kg2", "kg3", "kg4", "kg5",
         "kin2", "kfb2", "kr1", "kr2")
RTOL = 1e-12


class CoefficientError(ValueError):
    pass


@dataclass(frozen=True)
class Coef:
    k: float            # A/V
    cap: str            # integrator capacitor it charges
    ambiguous: bool = False


@dataclass(frozen=True)
class Table:
    path: str
    fs_hz: float
    caps: dict          # name -> F
    coeffs: dict        # name -> Coef
    target_fs_hz: float = None
    band_hz: float = None
    ku: float = None    # A/V, the unit transconductance (when the file gives ku_uA_per_V)

    def gain(self, name):
        """k/(C*fs) of one coefficient: the dimensionless loop gain per clock period."""
        c = self.coeffs[name]
        return c.k / (self.caps[c.cap] * self.fs_hz)


def _num(path, entry, value, fix):
    if isinstance(value, str):          # YAML 1.1 reads 240e6 (no dot) as a string
        try:
            value = float(value)
        except ValueError:
            pass
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CoefficientError(f"{path}: entry {entry!r} = {value!r} is not a number; {fix}")
    if value <= 0:
        raise CoefficientError(f"{path}: entry {entry!r} = {value!r} must be positive; {fix}")
    return float(value)


def load(path=COEFF_FILE):
    """Read and validate a coefficient file; return a Table in SI units (F, A/V, Hz)."""
    try:
        doc = yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise CoefficientError(f"{path}: file missing; point to data/coefficients.yaml") from None
    except yaml.YAMLError as e:
        raise CoefficientError(f"{path}: malformed YAML ({str(e).splitlines()[0]}); "
                               "fix the syntax, see data/coefficients.yaml") from None
    if not isinstance(doc, dict):
        raise CoefficientError(f"{path}: not a mapping; it needs fs_hz, Cu_pF, caps and coefficients")

    def need(d, key, where):
        if not isinstance(d, dict) or key not in d:
            raise CoefficientError(f"{path}: entry {where + key!r} missing; add it as in Table I "
                                   "(see data/coefficients.yaml)")
        return d[key]

    fs = _num(path, "fs_hz", need(doc, "fs_hz", ""), "give the clock in Hz, e.g. 240.0e+6")
    cu = _num(path, "Cu_pF", need(doc, "Cu_pF", ""), "give the unit cap in pF, e.g. 3.65")
    caps_in = need(doc, "caps", "")
    caps = {c: cu * 1e-12 * _num(path, f"caps.{c}", need(caps_in, c, "caps."),
                                 "give it as a multiple of Cu, e.g. 2") for c in CAPS}
    extra = set(caps_in) - set(CAPS)
    if extra:
        raise CoefficientError(f"{path}: entry 'caps.{sorted(extra)[0]}' is not a loop-filter cap; "
                               f"use {', '.join(CAPS)}")
    ku = doc.get("ku_uA_per_V")
    rows = need(doc, "coefficients", "")
    coeffs = {}
    for name in NAMES:
        r = need(rows, name, "coefficients.")
        where = f"coefficients.{name}"
        if not isinstance(r, dict) or ("uA_per_V" in r) == ("ku" in r):
            raise CoefficientError(f"{path}: entry {where!r} needs exactly one of uA_per_V "
                                   "(absolute) or ku (ratio to ku)")
        if "ku" in r:
            if ku is None:
                raise CoefficientError(f"{path}: entry {where!r} is a ratio to ku but ku_uA_per_V "
                                       "is missing; add `ku_uA_per_V: 190` (Table I)")
            k = _num(path, "ku_uA_per_V", ku, "Table I gives 190") * \
                _num(path, where + ".ku", r["ku"], "give the ratio to ku, e.g. 3")
        else:
            k = _num(path, where + ".uA_per_V", r["uA_per_V"], "give it in uA/V, e.g. 852")
        cap = r.get("cap")
        if cap not in CAPS:
            raise CoefficientError(f"{path}: entry {where + '.cap'!r} = {cap!r} is not an integrator "
                                   f"cap; use one of {', '.join(CAPS)}")
        coeffs[name] = Coef(k * 1e-6, cap, bool(r.get("ambiguous", False)))
    unknown = set(rows) - set(NAMES)
    if unknown:
        raise CoefficientError(f"{path}: entry 'coefficients.{sorted(unknown)[0]}' is not in "
                               f"Table I; use {', '.join(NAMES)}")
    tgt = doc.get("target") or {}
    tfs = tgt.get("fs_hz")
    band = tgt.get("band_hz")
    return Table(str(path), fs, caps, coeffs,
                 None if tfs is None else _num(path, "target.fs_hz", tfs, "give it in Hz"),
                 None if band is None else _num(path, "target.band_hz", band, "give it in Hz"),
                 None if ku is None else _num(path, "ku_uA_per_V", ku, "Table I gives 190") * 1e-6)


def rescale(table, fs_new):
    """Move a Table I coefficient set (Table I of "A 12-bit@40MS/s Gm-C Cascade 3-2
    Continuous-Time Sigma-Delta Modulator") to clock fs_new.

    Keeps every k/(C*fs) (so the NTF in normalised frequency is unchanged): the
    transconductances k stay as they are (kin1 stays 852 uA/V) and every C scales by
    fs_old/fs_new, e.g. C1 = 3.65 pF -> 7.30 pF (cap_mim_m3_1) at 120 MHz.
    """
    fs_new = _num(table.path, "fs_new", fs_new, "give the new clock in Hz, e.g. 120e6")
    out = replace(table, fs_hz=fs_new,
                  caps={c: v * table.fs_hz / fs_new for c, v in table.caps.items()})
    for name in table.coeffs:
        if not math.isclose(out.gain(name), table.gain(name), rel_tol=RTOL):
            raise AssertionError(f"rescale broke k/(C*fs) of {name}")
    return out


def _report(old, new):
    f0, f1 = old.fs_hz / 1e6, new.fs_hz / 1e6
    head = (f"{'name':<6} {'C':<3} {'k uA/V':>8} {f'C@{f0:g}MHz pF':>15} {f'C@{f1:g}MHz pF':>15}"
            f" {'k/(C fs) before':>16} {'k/(C fs) after':>15}")
    lines = [head, "-" * len(head)]
    for name, c in old.coeffs.items():
        lines.append(f"{name:<6} {c.cap:<3} {c.k * 1e6:8.1f} {old.caps[c.cap] * 1e12:15.3f} "
                     f"{new.caps[c.cap] * 1e12:15.3f} {old.gain(name):16.6f} {new.gain(name):15.6f}"
                     + ("  (C ambiguous)" if c.ambiguous else ""))
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m kiln.coeffs", description=__doc__.splitlines()[0])
    ap.add_argument("file", nargs="?", default=str(COEFF_FILE))
    ap.add_argument("--fs", type=float, help="new clock in Hz (default: the file's target.fs_hz)")
    a = ap.parse_args(argv)
    try:
        old = load(a.file)
        fs = a.fs or old.target_fs_hz
        if fs is None:
            raise CoefficientError(f"{a.file}: entry 'target.fs_hz' missing; add it or pass --fs")
        print(_report(old, rescale(old, fs)))
    except CoefficientError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
