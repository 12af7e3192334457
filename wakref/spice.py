# ------------------------------------------------------------------------------
# spice.py  batch ngspice runs, their printed values and the model library
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import kit

# ngspice goes on after these, so the log is searched rather than the exit code alone
ERRORS = re.compile(r"\bError\b|\bFatal\b|could not find a valid modelname|Timestep too small"
                    r"|simulation\(s\) aborted|Transient op started")
VALUE = re.compile(r"^([\w().\[\]@#:]+)\s*=\s*(\S+)$")


def run(folder, name, deck, error):
    """Run name.sp in folder with one thread; the log goes to name.out. Any failure raises error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=env, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise error(f"{name}: the program ngspice was not found on PATH") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    bad = next((line for line in log.splitlines() if ERRORS.search(line)), None)
    if result.returncode or bad:
        raise error(f"{name}: ngspice failed: {bad.strip() if bad else f'exit {result.returncode}'}")
    return log


def values(log, name, error):
    """Lines 'name = number' of a log, by lower-case name, in the order printed."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
            except ValueError:
                raise error(f"{name}: unreadable value in {line.strip()!r}") from None
    return found


def library():
    """The model library of the kit under PDK_ROOT, for a .lib line."""
    return kit.models()


def run_values(deck, name, error, folder=None):
    """Run one deck in folder, or in a scratch folder, and return its printed values by name, in order."""
    with tempfile.TemporaryDirectory() as scratch:
        log = run(folder or scratch, name, deck, error)
    return values(log, name, error)
