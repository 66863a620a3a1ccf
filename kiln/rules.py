"""Design rules and GDS layer numbers for SKY130, looked up rather than typed inline.

``rule("m1.2")`` returns the value (um, or um^2 for area rules) that the kit's KLayout deck
``libs.tech/klayout/drc/sky130A_mr.drc`` checks under that rule name. The deck is parsed once
and cached. For each ``.output("name", "description")`` statement the value is taken from the
description's trailing number (``"m1.2 : min. m1 spacing : 0.14um"``) or, failing that, the
first numeric argument of the check on the same line (``space(0.14, ...)``). Rules that carry
no number (``m1.4``: "mcon must be enclosed by met1") are not in the table; asking for an
unknown name raises ``UnknownRule`` listing close names.

``LAYERS`` maps layer names to (GDS layer, datatype); ``layer("met1")`` returns the tuple and
``label("met1")`` / ``pin("met1")`` the text and pin purposes of a routing layer.
"""
import difflib
import re
from functools import lru_cache

from . import kit

LAYERS = {
    # wells and implants
    "dnwell": (64, 18), "nwell": (64, 20), "pwbm": (19, 44), "pwde": (124, 20),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "rpm": (86, 20), "urpm": (79, 20), "poly_res": (66, 13), "diff_res": (65, 13),
    # routing
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "met4": (71, 20), "via4": (71, 44), "cap2m": (97, 44), "met5": (72, 20),
    # markers
    "boundary": (235, 4), "areaid_sc": (81, 4),
}
_ROUTING = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LABEL_DT = 5
PIN_DT = 16


class UnknownRule(KeyError):
    """A rule name the kit deck does not define (or defines without a number)."""

    def __str__(self):
        return self.args[0]


def layer(name):
    """(GDS layer, datatype) of a named layer, e.g. layer("met1") -> (68, 20)."""
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"unknown layer {name!r}; known: {', '.join(sorted(LAYERS))}") from None


def label(name):
    """(layer, 5): text purpose of a routing layer (li1..met5)."""
    return (_ROUTING[name], LABEL_DT)


def pin(name):
    """(layer, 16): pin purpose of a routing layer (li1..met5)."""
    return (_ROUTING[name], PIN_DT)


_OUT = re.compile(r"""\.output\(\s*(['"])([^'"]+)\1\s*(?:,\s*(['"])(.*?)\3)?\s*\)""")
_DESC_VAL = re.compile(r":\s*([0-9]*\.?[0-9]+)\s*um")
_ARG_VAL = re.compile(r"[(,]\s*([0-9]*\.[0-9]+|[0-9]+)\s*[,)]")


def parse_deck(text):
    """Return {rule name: value} from the text of a KLayout DRC deck (first definition wins)."""
    table = {}
    for line in text.splitlines():
        code = line.split("#", 1)[0] if not line.lstrip().startswith("#") else ""
        if ".output(" not in code:
            continue
        for m in _OUT.finditer(code):
            name, desc = m.group(2), m.group(4) or ""
            if name in table:
                continue
            val = None
            dm = _DESC_VAL.findall(desc)
            if dm:
                val = float(dm[-1])
            else:
                am = _ARG_VAL.search(code[:m.start()])
                if am:
                    val = float(am.group(1))
            if val is not None:
                table[name] = val
    return table


@lru_cache(maxsize=None)
def table():
    """All numeric rules of the kit's KLayout deck, parsed once (raises kit.NoKit if absent)."""
    deck = kit.klayout_drc_deck()
    t = parse_deck(deck.read_text())
    if not t:
        raise RuntimeError(f"no rules parsed from {deck}")
    return t


def rule(name):
    """Value of a named rule of sky130A_mr.drc, e.g. rule("m1.2") -> 0.14 (um)."""
    t = table()
    if name in t:
        return t[name]
    near = difflib.get_close_matches(name, list(t), n=6, cutoff=0.5)
    raise UnknownRule(f"unknown design rule {name!r} (not a numeric rule in "
                      f"{kit.klayout_drc_deck().name}); close names: {', '.join(near) or 'none'}")
