# ------------------------------------------------------------------------------
# kit.py  where the process kit is installed
# ------------------------------------------------------------------------------

import functools
import os
import re
import shutil
import sys
from pathlib import Path

from . import WakrefError

# The one default of PDK_ROOT. The Makefile and the tests read it from here.
DEFAULT_ROOT = "/opt/pdk"
MODELS  = "sky130A/libs.tech/combined/sky130.lib.spice"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


class KitError(WakrefError):
    pass


def root():
    """PDK_ROOT from the environment, or the default where it is unset or empty."""
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT)


def installed_root():
    path = root()
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {path} does not exist")
    return path


def models():
    """The combined model library of sky130A."""
    path = installed_root() / MODELS
    if not path.is_file():
        raise KitError(f"no sky130A model library at {path}")
    return path


def magic():
    """The Magic program on PATH and the kit's rc file for it."""
    program = shutil.which("magic")
    if program is None:
        raise KitError("magic is not on PATH")
    rcfile = installed_root() / MAGICRC
    if not rcfile.is_file():
        raise KitError(f"no Magic rc file at {rcfile}")
    return program, rcfile


# ------------------------------------------------------------------------------
# Devices and corners of the library
# ------------------------------------------------------------------------------

SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I | re.M)
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I | re.M)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def corners(library=None):
    """Names of the sections of a model library, by default the combined one of sky130A."""
    return _corners(Path(library) if library else models())


def devices(library=None):
    """Subcircuits that the tt section of a model library defines, in lower case."""
    return _devices(Path(library) if library else models())


def read(library):
    if not library.is_file():
        raise KitError(f"no model library at {library}")
    return library.read_text(errors="replace")


@functools.lru_cache
def _corners(library):
    return frozenset(SECTION.findall(read(library)))


@functools.lru_cache
def _devices(library):
    # Every section includes the same model files, so the tt one stands for all
    text = read(library)
    section = re.search(r"^\s*\.lib\s+tt\s*$(.*?)^\s*\.endl", text, re.I | re.M | re.S)
    if not section:
        raise KitError(f"{library} has no tt section")
    todo = [library.parent / name for name in INCLUDE.findall(section.group(1))]
    seen, names = set(), set()
    while todo:
        path = todo.pop().resolve()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise KitError(f"{library}: included file {path} not found")
        text = path.read_text(errors="replace")
        names.update(name.lower() for name in SUBCIRCUIT.findall(text))
        todo += [path.parent / name for name in INCLUDE.findall(text)]
    return frozenset(names)


if __name__ == "__main__":
    print(root())
    sys.exit(0)
