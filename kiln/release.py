"""The release state of the project: the repository's tags, and nothing else.

A release is a git tag. Before the first tag the unmet list is printed and gates nothing; from
the first tag on, an unmet item fails the run (``kiln.items``, ``kiln.spec``). There is no
other way to set the state: no variable, no flag. If git cannot answer (no repository, git
missing, an error, a hang), the state is unknown and that is an error, never "not released".
"""
import subprocess

from . import ROOT


class ReleaseStateError(RuntimeError):
    """git could not tell whether the repository has a release tag."""


def tags(repo=ROOT):
    """The repository's tags (a list of names). Raises ReleaseStateError when git fails."""
    cmd = ["git", "-C", str(repo), "tag", "--list"]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise ReleaseStateError("git is not installed: the release state (the repository's "
                                "tags) cannot be read; install git") from None
    except subprocess.TimeoutExpired:
        raise ReleaseStateError(f"`{' '.join(cmd)}` hung for 60 s: the release state cannot "
                                "be read") from None
    if p.returncode:
        raise ReleaseStateError(f"`{' '.join(cmd)}` failed ({p.returncode}): "
                                f"{p.stderr.strip() or p.stdout.strip()}; the release state "
                                "(the repository's tags) cannot be read")
    return [t for t in p.stdout.split() if t]


def released(repo=ROOT):
    """True once the repository has a tag."""
    return bool(tags(repo))


def main(argv=None):
    """``python -m kiln.release --tag NAME``: tag HEAD as a release only while the one unmet
    list (kiln.items, from what build/ holds: run ``make test`` first, as ``make release``
    does) holds no item but those out of reach. Exit 1 and no tag otherwise."""
    import argparse
    import sys

    from . import BUILD, items
    ap = argparse.ArgumentParser(prog="python -m kiln.release", description=main.__doc__.split("\n")[0])
    ap.add_argument("--tag", required=True, help="the release's tag name, e.g. v0.1")
    a = ap.parse_args(argv)
    rc = items.main(["--release"])
    if rc:
        print(f"release refused: no tag {a.tag} (exit {rc})", file=sys.stderr)
        return rc
    p = subprocess.run(["git", "-C", str(ROOT), "tag", "-a", a.tag, "-m",
                        f"kiln-sigma {a.tag}: unmet list empty ({BUILD / 'unmet.txt'})"],
                       capture_output=True, text=True, timeout=60)
    if p.returncode:
        print(f"release: git tag failed: {p.stderr.strip()}", file=sys.stderr)
        return 1
    print(f"release: tagged {a.tag}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
