"""kiln-sigma shared code: kit lookup, ngspice runs, layout, sign-off and spec checking."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
FIXTURES = ROOT / "tests" / "fixtures"
