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
