"""What every block's bench and hand analysis share: reading the key/value files the decks
``echo``, writing the per-corner measurement JSON, the command line, the hand-vs-simulated
table."""
import json
from pathlib import Path

from . import BUILD, corners as _corners, ngspice


def read_pairs(path):
    """{key: float} from a file of ``key value`` lines (what a deck's ``echo`` writes)."""
    out = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            k, v = line.split()[:2]
            out[k] = float(v)
    return out


def write_measure(out, view, corner_name, result):
    """Write ``result`` as <out>/measure/<view>/<corner>.json (the spec checker reads it)."""
    p = Path(out) / "measure" / view / f"{corner_name}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(result, indent=1) + "\n")
    return p


def read_measure(block, view, corner_name, build=BUILD):
    """What ``write_measure`` wrote for one block, view and corner; {} where it is not written
    yet (a hand-analysis table then shows '-' beside the hand figure)."""
    p = Path(build) / block / "measure" / view / f"{corner_name}.json"
    return json.loads(p.read_text()) if p.is_file() else {}


def run_corners(block, corners, out, job, measure):
    """One deck a corner, run in parallel: ``job(corner) -> (folder name, deck text, expected
    files)``, ``measure(folder, corner) -> dict``; each corner's dict is written to
    <out>/measure/schematic/<corner>.json (out defaults to build/<block>). Returns
    {corner: dict}."""
    corners = corners or _corners.pick()
    out = Path(out or BUILD / block)
    sim = out / "sim" / "schematic"
    jobs = []
    for c in corners:
        name, deck, expect = job(c)
        jobs.append((sim / name, deck, expect))
    folders = ngspice.run_all(jobs)
    results = {}
    for c, f in zip(corners, folders):
        results[c.name] = measure(f, c)
        write_measure(out, "schematic", c.name, results[c.name])
    return results


def cli(run, doc, block):
    """The ``python -m blocks.<block>.bench`` command line of a schematic-only bench."""
    import argparse
    ap = argparse.ArgumentParser(description=doc.split("\n")[0])
    ap.add_argument("--corners", help="comma list (default: every ci corner)")
    ap.add_argument("--out", help=f"build folder (default build/{block})")
    a = ap.parse_args()
    for name, r in run(_corners.pick(a.corners), a.out).items():
        print(name, json.dumps(r))


def hand_table(rows, hand, sim):
    """Lines of the hand-analysis table: each (key, name, unit) of ``rows`` with the hand
    figure and the simulated one beside it ('-' when not measured)."""
    out = [f"  {'figure':<24}{'unit':<9}{'hand':>10}{'simulated':>11}"]
    for k, name, unit in rows:
        s = sim.get(k)
        out.append(f"  {name:<24}{unit:<9}{hand[k]:>10.4g}{(f'{s:.4g}' if s is not None else '-'):>11}")
    return out


def hand_report(head, rows, hand, sim):
    """A block's hand-analysis report: the ``head`` lines, then ``hand_table``, as one text."""
    return "\n".join(list(head) + hand_table(rows, hand, sim)) + "\n"


def hand_main(report):
    """``python -m blocks.<block>.sizing [corner]``: print ``report(corner)`` (default tt)."""
    import sys
    print(report(sys.argv[1] if len(sys.argv) > 1 else "tt"), end="")
