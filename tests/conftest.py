"""Shared test set-up. A test that needs the SKY130 kit and finds none (or an unknown $PDK)
is skipped with a reason starting ``nokit:``; the session then FAILS (exit 1) unless
``--allow-nokit`` is given, because on our machines the kit is present and a nokit means a
broken set-up. Use the ``pdk`` fixture to ask for the kit."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kiln import kit  # noqa: E402


def pytest_addoption(parser):
    parser.addoption("--allow-nokit", action="store_true",
                     help="let tests that need the kit skip (nokit) without failing the run")


@pytest.fixture(scope="session")
def pdk():
    try:
        return kit.pdk_dir()
    except kit.NoKit as e:
        pytest.skip(str(e))


def _measured(view):
    """{corner: figures} of the integrator's benches on ``view`` at every CI corner, as `make`
    wrote them (build/gmc_int/measure/<view>/); the view's flow runs once when a file or a
    figure read by the tests (the Monte Carlo record, the loop margin) is missing."""
    import json
    from kiln import BUILD, corners, flow
    d = BUILD / "gmc_int" / "measure" / view
    cs = corners.pick()
    files = [d / f"{c.name}.json" for c in cs]
    if not (all(f.is_file() and "loop_pm" in json.loads(f.read_text()) for f in files)
            and (d / "mc_offset.txt").is_file()):
        if view == "extracted" and not flow.extracted("gmc_int").is_file():
            flow.step_pex("gmc_int")
        flow.step_sim("gmc_int", view)
    return {c.name: json.loads((d / f"{c.name}.json").read_text()) for c in cs}


@pytest.fixture(scope="session")
def ext(pdk):
    """The integrator's extracted-view figures at every CI corner (see ``_measured``)."""
    return _measured("extracted")


@pytest.fixture(scope="session")
def sch(pdk):
    """The integrator's schematic-view figures at every CI corner (see ``_measured``)."""
    return _measured("schematic")


def _nokit_reports(terminalreporter):
    out = []
    for rep in terminalreporter.stats.get("skipped", []):
        reason = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        if "nokit" in reason:
            out.append((rep.nodeid, reason))
    return out


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    rows = _nokit_reports(terminalreporter)
    if rows:
        terminalreporter.write_line(f"nokit: {len(rows)} test(s) need the SKY130 kit and found none:",
                                    red=True)
        for nodeid, reason in rows:
            terminalreporter.write_line(f"  {nodeid}: {reason}")


def pytest_sessionfinish(session, exitstatus):
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if tr and _nokit_reports(tr) and not session.config.getoption("--allow-nokit"):
        session.exitstatus = 1
