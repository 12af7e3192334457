# ------------------------------------------------------------------------------
# config.py  sign-off configuration of a design of the user's own
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import tomli_w

from . import WakrefError
from .files import RULE, banner, read_toml

REPOSITORY = Path(__file__).resolve().parent.parent
SOURCE     = REPOSITORY / "signoff" / "wakref.toml"
FOLDER     = Path("signoff")
NAME       = re.compile(r"\w[\w.-]*")

# Keys of the project's configuration that this writer knows how to carry
# over. Any other key may hold a path into the repository, so it stops the
# writer rather than being copied blindly.
TABLES  = ("include", "library", "cell", "spice", "corner", "bench", "spec", "goal", "fault")
LIBRARY = {"cells", "layout", "schematic"}
CELL    = {"name", "ports"}
SPICE   = {"init", "options", "include", "osdi"}
BENCH   = {"name", "deck", "command", "post", "cell", "may_fail", "minutes", "no_corners", "as_printed"}

# shell characters that a rewritten command could not keep
SHELL = re.compile(r"""['"`;|&<>\\$()]""")


class ConfigError(WakrefError):
    pass


def read(path, what):
    return read_toml(path, ConfigError, what)


# ------------------------------------------------------------------------------
# Paths into the repository
# ------------------------------------------------------------------------------

def in_repository(word, where):
    if not (REPOSITORY / word).exists():
        raise ConfigError(f"{where}: {word} is no file of {REPOSITORY}")
    return f"$repo/{word}"


def command_line(text, fits, where):
    """A bench command with the environment's python, the fit folder given and the repository's files."""
    if SHELL.search(text):
        raise ConfigError(f"{where}: {text!r} has shell characters that cannot be carried over")
    words, placed = text.split(), []
    for index, word in enumerate(words):
        if index and words[index - 1] == "--fits":
            placed.append(str(fits))
        elif index == 0 and word in ("python", "python3"):
            placed.append("$python")
        elif "/" in word:
            placed.append(in_repository(word, where))
        else:
            placed.append(word)
    if words and words[-1] == "--fits":
        raise ConfigError(f"{where}: {text!r} ends in --fits")
    return " ".join(placed)


def tables(data, key, where):
    """The array of tables under key, every entry a table."""
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ConfigError(f"{where}: {key} must be an array of tables")
    return entries


def unknown(table, known, where):
    if extra := sorted(set(table) - known):
        raise ConfigError(f"{where}: {', '.join(extra)} is not known to wakref config")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def limits_of(source, data):
    included = data.get("include")
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or len(included) != 1 or not isinstance(included[0], str):
        raise ConfigError(f"{source}: include must name the one limits file of the specification")
    return REPOSITORY / included[0]


def convert(source, data, fits, schematic, layout, include):
    """The configuration of the user's design from the project's, without faults."""
    unknown(data, set(TABLES), source)
    library = data.get("library")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        raise ConfigError(f"{source}: [library] with its cells is missing")
    unknown(library, LIBRARY, f"{source} [library]")

    config = {
        "include": str(include),
        "vars":    {"repo": str(REPOSITORY), "python": sys.executable},
        "library": {"cells": list(library["cells"]), "layout": str(layout), "schematic": str(schematic)},
    }
    for cell in tables(data, "cell", source):
        unknown(cell, CELL, f"{source} [[cell]] {cell.get('name')}")
    if "cell" in data:
        config["cell"] = data["cell"]

    spice = data.get("spice", {})
    if not isinstance(spice, dict):
        raise ConfigError(f"{source}: [spice] must be a table")
    spice = dict(spice)
    unknown(spice, SPICE, f"{source} [spice]")
    for key in ("include", "osdi"):
        if key in spice:
            spice[key] = [in_repository(path, f"{source} [spice] {key}") for path in spice[key]]
    if spice:
        config["spice"] = spice
    if "corner" in data:
        config["corner"] = data["corner"]

    benches = []
    for bench in tables(data, "bench", source):
        where = f"{source} [[bench]] {bench.get('name')}"
        unknown(bench, BENCH, where)
        bench = dict(bench)
        if "deck" in bench:
            bench["deck"] = in_repository(bench["deck"], where)
        for key in ("command", "post"):
            if key in bench:
                bench[key] = command_line(bench[key], fits, where)
        benches.append(bench)
    config["bench"] = benches
    for key in ("spec", "goal"):
        if key in data:
            config[key] = tables(data, key, source)
    return config


def pending_rows(name, config, limits):
    """Rows of the pending list for every spec row of a cell that the design does not hold."""
    cells = config["library"]["cells"]
    rows = []
    for row in tables(limits, "spec", "limits") + config.get("spec", []):
        if not isinstance(row.get("name"), str):
            raise ConfigError(f"a spec row without a name: {row}")
        cell = row.get("cell")
        if cell is not None and cell not in cells:
            rows.append(f"{name}:spec:{row['name']}  the cell {cell} is not part of this design "
                        f"({', '.join(cells)})")
    return rows


def merge_pending(path, name, rows):
    """The pending list with this configuration's rows replaced and every other row kept."""
    kept = []
    if path.is_file():
        kept = [line for line in path.read_text().splitlines() if not line.startswith(f"{name}:")]
    lines = kept + rows
    if lines:
        path.write_text("\n".join(lines) + "\n")
    return path if lines else None


def write(name, fits, schematic=None, layout=None, limits=None, source=SOURCE, command="wakref config"):
    """signoff/NAME.toml, its limits and its pending rows under the working directory; the paths written."""
    if not NAME.fullmatch(name):
        raise ConfigError(f"--name: {name!r} is not a configuration name (letters, digits, _ . -)")
    if not Path(fits).is_dir():
        raise ConfigError(f"--fits: no fit folder {fits}")
    if re.search(r"\s", f"{fits}{REPOSITORY}{sys.executable}"):
        raise ConfigError("the fit folder, the repository and its python must have no blank in their paths, "
                          "because the bench commands are shell lines")
    if FOLDER.resolve() == Path(source).resolve().parent:
        raise ConfigError(f"{FOLDER.resolve()} holds the project's own configuration; run from another folder")

    data = read(source, "sign-off configuration")
    library = data.get("library") if isinstance(data.get("library"), dict) else {}
    schematic = schematic or library.get("schematic")
    layout = layout or library.get("layout")
    if not (isinstance(schematic, str) and isinstance(layout, str)):
        raise ConfigError(f"{source}: [library] gives no layout and schematic; give --layout and --schematic")

    # the specification's limits, copied, unless another limits file is given
    config_path, written = FOLDER / f"{name}.toml", []
    if limits is None:
        spec_limits = limits_of(source, data)
        limits_data = read(spec_limits, "limits file")
        limits_text = spec_limits.read_text()
        limits = FOLDER / f"{name}.limits.toml"
        body = re.sub(rf"\A{re.escape(RULE)}\n# .*\n{re.escape(RULE)}\n", "", limits_text).lstrip("\n")
        limits_text = banner(f"{limits.name}  limits of {name}, copied",
                             f"Copied by '{command}' from {spec_limits}.",
                             "The limits of the specification, which this design is judged by.") + body
    else:
        limits_data, limits_text = read(limits, "limits file"), None

    config = convert(source, data, fits, schematic, layout, limits)
    FOLDER.mkdir(parents=True, exist_ok=True)
    text = banner(f"{config_path.name}  sign-off of {name}, generated",
                  f"Written by '{command}' from {source}. Do not edit.",
                  f"Run from the folder above this one: signoff run {config_path}") + tomli_w.dumps(config)
    config_path.write_text(text)
    written.append(config_path)
    if limits_text is not None:
        limits.write_text(limits_text)
        written.append(limits)
    rows = pending_rows(name, config, limits_data)
    pending = merge_pending(FOLDER / "pending", name, rows)
    if pending:
        written.append(pending)
    return written, rows
