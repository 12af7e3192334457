# ------------------------------------------------------------------------------
# files.py  reading the project's TOML files
# ------------------------------------------------------------------------------

import os
import tomllib
from pathlib import Path


def read_toml(path, error, what):
    """The table of a TOML file; a missing file or bad TOML raises error with the path."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as cause:
        raise error(f"{path}: not valid TOML ({cause})") from None


# words for the kinds of TOML value, for messages
KINDS = {int: "an integer", float: "a number", str: "a string", list: "a list", dict: "a table"}


def kind_name(kind):
    return KINDS.get(kind, f"a {kind.__name__}")


def beside(path, value):
    """A path named inside the file at path, read against that file's folder."""
    value = Path(value)
    if value.is_absolute():
        return value
    return Path(os.path.normpath(Path(path).parent / value))
