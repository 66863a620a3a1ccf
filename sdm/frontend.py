"""The front-end integrator's figures, as ngspice measured them, for stage 1's first integrator.

``make`` writes build/gmc_int/measure/<view>/<corner>.json (``blocks/gmc_int/bench.py``): gm
(uA/V, after the tune), dc_gain (dB, outputs free, the CMFB at its own operating point) and hd3
(dBc at the amplitude of tests/fixtures/test_tone.yaml's transistor section). The model takes

    kin1 = gm,   g_fe = gm / 10^(dc_gain/20)   (the leak on C1),
    i = gm (u - a3 u^3),   a3 = 4 h / (A^2 (1 + 3 h)),  h = 10^(hd3/20)                       (3)

(3) inverts HD3 = (a3 A^2/4) / (1 - 3 a3 A^2/4) of a cubic driven by A sin(wt); a3 > 0 is a
compressive transconductor, which a degenerated pair is. Nothing here is typed: a missing file
is an error that names it and the make target that writes it.
"""
import json
import math
from pathlib import Path

from kiln import BUILD, FIXTURES, load_yaml

from .loop import LoopError

BLOCK = "gmc_int"
VIEWS = ("extracted", "schematic")


class FrontEndMissing(LoopError):
    pass


def path(corner, view="extracted", build=BUILD):
    return Path(build) / BLOCK / "measure" / view / f"{corner}.json"


def cubic(hd3_dbc, amplitude_v):
    """a3 of eq. (3) from HD3 (dBc) measured at ``amplitude_v`` (differential peak)."""
    h = 10 ** (hd3_dbc / 20)
    return 4 * h / (amplitude_v ** 2 * (1 + 3 * h))


def load(corner, view="extracted", build=BUILD, tone_file=FIXTURES / "test_tone.yaml"):
    """{gm, dc_gain, hd3, a3, source} of one corner and view."""
    if view not in VIEWS:
        raise LoopError(f"view {view!r}: use one of {', '.join(VIEWS)}")
    p = path(corner, view, build)
    target = "sim_extracted.ok" if view == "extracted" else "sim_schematic.ok"
    if not p.exists():
        raise FrontEndMissing(f"{p}: missing; the front-end figures come from ngspice: run "
                              f"`make build/{BLOCK}/{target}` (or `make`)")
    try:
        d = json.loads(p.read_text())
        fig = {k: float(d[k]) for k in ("gm", "dc_gain", "hd3")}
    except (ValueError, KeyError, TypeError) as e:
        raise LoopError(f"{p}: malformed measurement ({e}); rerun `make build/{BLOCK}/{target}`") from None
    bad = [k for k, v in fig.items() if not math.isfinite(v)]
    if bad or fig["gm"] <= 0 or fig["hd3"] >= 0:
        raise LoopError(f"{p}: {bad or 'gm <= 0 or hd3 >= 0 dBc'} is not a figure of a working "
                        f"integrator; rerun `make build/{BLOCK}/{target}`")
    amp = float(load_yaml(tone_file)["transistor"]["amplitude_vdiff"])
    fig["a3"] = cubic(fig["hd3"], amp)
    fig["amplitude_v"] = amp
    fig["source"] = f"ngspice {view} {corner}"
    return fig
