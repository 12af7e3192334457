# ------------------------------------------------------------------------------
# gds.py  GDS of a layout script through Magic
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from . import WakrefError, kit

# Magic exits 0 even when a script stops on an error, so its log is searched
FAILURE = re.compile(r"^(Error|Tcl error)|invalid command name", re.M)
WRITE   = re.compile(r"^\s*gds\s+write\s+(\S+)\s*$", re.M)
DRC     = re.compile(r"^.*Magic DRC errors.*$", re.M)


class GdsError(WakrefError):
    pass


def target(script):
    """The GDS that the script writes, from its one 'gds write' line."""
    try:
        text = Path(script).read_text()
    except OSError:
        raise GdsError(f"{script}: layout script not found") from None
    found = WRITE.findall(text)
    if len(found) != 1:
        raise GdsError(f"{script}: {len(found)} 'gds write' lines, not one")
    return Path(found[0])


def log_of(gds):
    return Path(gds).with_suffix(".magic.log")


def write(script, gds=None):
    """Run Magic on script from the working directory; the GDS and the DRC line of its log."""
    named = target(script)
    gds = Path(gds) if gds is not None else named
    if gds.resolve() != named.resolve():
        raise GdsError(f"{script} writes {named}, not {gds}")
    try:
        magic, rcfile = kit.magic()
    except kit.KitError as error:
        raise GdsError(str(error)) from None

    # An old GDS would hide a script that stopped before writing
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.unlink(missing_ok=True)
    log = log_of(gds)
    with log.open("w") as output:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                                stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")

    if result.returncode != 0:
        raise GdsError(f"magic exited with status {result.returncode}, see {log}")
    if FAILURE.search(text):
        raise GdsError(f"magic stopped on an error, see {log}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise GdsError(f"magic wrote no {gds}, see {log}")
    drc = DRC.search(text)
    return gds, drc.group(0).strip() if drc else None
