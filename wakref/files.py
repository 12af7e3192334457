# ------------------------------------------------------------------------------
# files.py  reading and writing the project's TOML files
# ------------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path

import tomli_w

from . import WakrefError

RULE = "# " + "-" * 78


class SpecError(WakrefError):
    pass


def read_toml(path, error, what):
    """The table of a TOML file; a missing file or bad TOML raises error with the path."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as cause:
        raise error(f"{path}: not valid TOML ({cause})") from None


def beside(path, value):
    """A path named inside the file at path, read against that file's folder."""
    value = Path(value)
    if value.is_absolute():
        return value
    return Path(os.path.normpath(Path(path).parent / value))


# ------------------------------------------------------------------------------
# Kinds of value
# ------------------------------------------------------------------------------

# a number in a TOML file may be written as an integer or with a point
REAL = (int, float)

# words for the kinds of TOML value, for messages
KINDS = {int: "an integer", float: "a number", REAL: "a number", str: "a string", list: "a list", dict: "a table"}


def kind_name(kind):
    return KINDS[kind] if kind in KINDS else f"a {kind.__name__}"


def check_table(path, table, schema, error, prefix=""):
    """Every key of schema must be in table with its kind; a nested schema is a nested table."""
    for key, kind in schema.items():
        name = prefix + key
        if key not in table:
            raise error(f"{path}: {name} is missing")
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise error(f"{path}: {name} must be a table")
            check_table(path, value, kind, error, name + ".")
        elif isinstance(value, bool) or not isinstance(value, kind):
            raise error(f"{path}: {name} must be {kind_name(kind)}, not {value!r}")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def banner(title, *lines):
    """The head of a written TOML file: its name and what it holds, then comment lines."""
    return "\n".join([RULE, f"# {title}", RULE, *(f"# {line}" for line in lines), "", ""])


def write_toml(path, what, table, *lines):
    """Write table to path under a banner that names the file and what it holds."""
    path = Path(path)
    path.write_text(banner(f"{path.name}  {what}", *lines) + tomli_w.dumps(table))


# ------------------------------------------------------------------------------
# Specification of the reference, the input of wakref size
# ------------------------------------------------------------------------------

SPEC_SCHEMA = {
    "fits":        str,
    "device":      str,
    "corners":     list,
    "temp_min":    REAL,
    "temp_max":    REAL,
    "bits":        int,
    "alpha_t_max": REAL,
    "a":           REAL,
    "core":        {"m1": int, "m2": int, "ratio3": REAL},
    "mismatch":    {"samples": int, "seed": int, "sigmas": REAL},
    "leakage":     {"shift_max": REAL},
    "unit":        {"model": str, "w": REAL, "l": REAL},
    "pmos_unit":   {"model": str, "w": REAL, "l": REAL, "series": int},
}

# tables that the sizing passes on to the design file as they stand
SPEC_PASSED = ("mirror", "switch", "inverter", "startup", "capacitor")


def read_spec(path):
    """The specification of a reference, checked; its fit folder is read against the file's folder."""
    spec = read_toml(path, SpecError, "sizing inputs")
    check_table(path, spec, SPEC_SCHEMA, SpecError)
    spec["fits"] = beside(path, spec["fits"])

    # values
    corners = spec["corners"]
    if not corners or not all(isinstance(corner, str) for corner in corners):
        raise SpecError(f"{path}: corners must be a list of corner names")
    if len(set(corners)) != len(corners):
        raise SpecError(f"{path}: corners repeat")
    for corner in ("tt", "ff"):
        if corner not in corners:
            raise SpecError(f"{path}: the corners must include {corner}")
    if spec["temp_min"] >= spec["temp_max"]:
        raise SpecError(f"{path}: temp_min {spec['temp_min']} is not below temp_max {spec['temp_max']}")
    if spec["bits"] < 1:
        raise SpecError(f"{path}: bits must be at least 1")
    if spec["core"]["m1"] < 1 or spec["core"]["m2"] <= spec["core"]["m1"]:
        raise SpecError(f"{path}: core needs 1 <= m1 < m2")
    if spec["pmos_unit"]["series"] < 1:
        raise SpecError(f"{path}: pmos_unit.series must be at least 1")
    if spec["mismatch"]["samples"] < 2:
        raise SpecError(f"{path}: mismatch.samples must be at least 2")
    for name, value in (("alpha_t_max", spec["alpha_t_max"]), ("a", spec["a"]),
                        ("core.ratio3", spec["core"]["ratio3"]), ("mismatch.sigmas", spec["mismatch"]["sigmas"]),
                        ("leakage.shift_max", spec["leakage"]["shift_max"]),
                        ("unit.w", spec["unit"]["w"]), ("unit.l", spec["unit"]["l"]),
                        ("pmos_unit.w", spec["pmos_unit"]["w"]), ("pmos_unit.l", spec["pmos_unit"]["l"])):
        if not value > 0:
            raise SpecError(f"{path}: {name} must be positive, not {value}")
    for table in SPEC_PASSED + ("cascodes",):
        if not isinstance(spec.get(table), dict):
            raise SpecError(f"{path}: table [{table}] is missing")
    return spec
