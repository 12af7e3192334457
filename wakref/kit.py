# ------------------------------------------------------------------------------
# kit.py  where the process kit is installed
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import WakrefError

# The one default of PDK_ROOT. The Makefile and the tests read it from here.
DEFAULT_ROOT = "/opt/pdk"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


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


if __name__ == "__main__":
    print(root())
    sys.exit(0)
