"""Run a Magic Tcl script in batch with the kit's magicrc, in a scratch folder.

``run(script, workdir)`` writes ``<name>.tcl`` into ``workdir`` and runs
``magic -dnull -noconsole -rcfile <kit magicrc> <name>.tcl`` there (stdin closed, so Magic
cannot wait for console input). The script body runs inside a Tcl ``catch``; a Tcl error, a
non-zero exit, a timeout or a missing end marker raises ``MagicError`` naming the log
(``<name>.log`` in ``workdir``). Magic writes .ext and other side files into the current
folder, which is ``workdir``: keep it under build/ or /tmp.
"""
import shutil
import subprocess
import time
from pathlib import Path

from . import kit

DONE = "KILN_MAGIC_DONE"
FAIL = "KILN_MAGIC_ERROR"


class MagicError(RuntimeError):
    pass


def _brace(path):
    return "{" + str(path) + "}"


def run(script, workdir, name="magic", timeout=600):
    """Run Tcl ``script`` in Magic batch mode in ``workdir``; return the log text."""
    exe = shutil.which("magic")
    if not exe:
        raise MagicError("magic is not on PATH; install Magic 8.3")
    rc = kit.magicrc()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    body = workdir / f"{name}_body.tcl"
    body.write_text(script if script.endswith("\n") else script + "\n")
    wrapper = workdir / f"{name}.tcl"
    wrapper.write_text(
        f"if {{[catch {{source {_brace(body)}}} kiln_err]}} {{\n"
        f"    puts \"{FAIL}: $kiln_err\"\n"
        f"    puts \"$::errorInfo\"\n"
        f"    quit -noprompt\n"
        f"}}\n"
        f"puts \"{DONE}\"\n"
        f"quit -noprompt\n")
    log = workdir / f"{name}.log"
    t0 = time.time()
    try:
        p = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), wrapper.name],
                           cwd=workdir, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=timeout)
        out = p.stdout
        code = p.returncode
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        log.write_text(out)
        raise MagicError(f"magic timed out after {timeout} s running {wrapper}; log: {log}") from None
    log.write_text(out + f"\n# elapsed {time.time() - t0:.2f} s, exit {code}\n")
    if FAIL in out:
        msg = out.split(FAIL, 1)[1].splitlines()[0].lstrip(": ")
        raise MagicError(f"magic script {body} failed: {msg}; log: {log}")
    if code != 0 or DONE not in out:
        raise MagicError(f"magic exited {code} without finishing {body}; log: {log}")
    return out
