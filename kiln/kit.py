"""Where the process kit is, and the one error raised when it is not there (``nokit``)."""
import os
from pathlib import Path

KNOWN = ("sky130A",)


class NoKit(RuntimeError):
    """The SKY130 kit is missing or unknown. The message starts with ``nokit:``."""


def pdk_dir():
    """Return ``$PDK_ROOT/$PDK`` as a Path, or raise NoKit naming the variable to fix."""
    root = os.environ.get("PDK_ROOT", "")
    name = os.environ.get("PDK", "sky130A")
    if name not in KNOWN:
        raise NoKit(f"nokit: $PDK={name!r} is not a kit kiln-sigma knows ({', '.join(KNOWN)}); "
                    "set PDK=sky130A")
    if not root:
        raise NoKit("nokit: $PDK_ROOT is not set; point it at the folder that holds sky130A "
                    "(on the project's machines /opt/pdk)")
    d = Path(root) / name
    need = [d / "libs.tech/combined/sky130.lib.spice", d / "libs.tech/magic/sky130A.magicrc",
            d / "libs.tech/netgen/sky130A_setup.tcl", d / "libs.tech/klayout/drc/sky130A_mr.drc"]
    missing = [str(p) for p in need if not p.is_file()]
    if missing:
        raise NoKit(f"nokit: $PDK_ROOT/$PDK = {d} lacks {missing[0]}"
                    + (f" and {len(missing) - 1} more kit files" if len(missing) > 1 else "")
                    + "; install the sky130A kit there or fix $PDK_ROOT")
    return d


def spice_lib():
    """The combined ngspice model library (loads several times faster than libs.tech/ngspice)."""
    return pdk_dir() / "libs.tech/combined/sky130.lib.spice"


def spinit():
    return pdk_dir() / "libs.tech/combined/spinit"


def magicrc():
    return pdk_dir() / "libs.tech/magic/sky130A.magicrc"


def netgen_setup():
    return pdk_dir() / "libs.tech/netgen/sky130A_setup.tcl"


def klayout_drc_deck():
    return pdk_dir() / "libs.tech/klayout/drc/sky130A_mr.drc"
