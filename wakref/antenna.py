# ------------------------------------------------------------------------------
# antenna.py  Magic antenna check of a GDS cell
# ------------------------------------------------------------------------------

import dataclasses
import re
import subprocess
from pathlib import Path

from . import WakrefError, kit

RUNS    = Path("build/antenna")
MARK    = "wakref-antenna:"

# GDS names that are safe inside Tcl braces and as a folder name
CELL_NAME = re.compile(r"\w[\w$.\-]*")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RECT   = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"

# Magic's lines before, around and inside the antenna step
FAILURE  = re.compile(r"^(Error|Tcl error)|invalid command name")
WARNINGS = re.compile(r"^Total of (\d+) warnings?\.$")
STEP     = re.compile(r"^(Reading extract file\.|Building flattened netlist\.|Running antenna checks\."
                      r"|\s*\d+ gates analyzed\.)$")
FINISHED = "antennacheck finished."
INSTANCE = re.compile(r"^Cell: (\S+)$")
PLANE    = re.compile(r"^Antenna violation detected at plane (\S+(?: contact)?)$")
RATIO    = re.compile(rf"^Effective antenna ratio ({NUMBER}) > limit ({NUMBER})$")
GATE     = re.compile(rf"^Gate rect {RECT}$")
AREA     = re.compile(rf"^Antenna rect {RECT}$")
BEGIN    = f"{MARK} begin"
END      = f"{MARK} end"
SUMMARY  = re.compile(rf"^{MARK} summary (\d+) ({NUMBER})$")
MISSING  = re.compile(rf"^{MARK} missing (.*)$")

# Magic prints the debug lines of a violation only after 'antennacheck debug',
# and the antenna step's markings only reach the feedback list once the
# extraction warnings, which are feedback too, have been cleared.
SCRIPT = """\
crashbackups stop
drc off
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{
    puts "{mark} missing [cellname list allcells]"
    quit -noprompt
}}
load {{{cell}}} -dereference
select top cell
extract do local
extract no all
extract all
feedback clear
puts "{mark} begin"
antennacheck debug
antennacheck
puts "{mark} end"
puts "{mark} summary [feedback count] [cif scale out]"
quit -noprompt
"""


class AntennaError(WakrefError):
    pass


@dataclasses.dataclass(frozen=True)
class Violation:
    plane: str
    ratio: float
    limit: float
    gate: tuple
    instance: str | None = None

    def line(self):
        x0, y0, x1, y1 = self.gate
        where = f" in {self.instance}" if self.instance else ""
        return (f"{self.plane}: ratio {self.ratio:g} > limit {self.limit:g}, "
                f"gate ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um{where}")


@dataclasses.dataclass(frozen=True)
class Result:
    cell: str
    violations: tuple
    marked: int
    extraction_warnings: int


# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

def script(gds, cell):
    return SCRIPT.format(gds=gds, cell=cell, mark=MARK)


def check(gds, cell, runs=RUNS):
    """Extract cell from gds with Magic in runs/cell and return its antenna violations."""
    gds = Path(gds)
    if not gds.is_file():
        raise AntennaError(f"no GDS file {gds}")
    if not CELL_NAME.fullmatch(cell):
        raise AntennaError(f"cell name {cell!r} is not a plain GDS name")
    if any(character in str(gds.resolve()) for character in '{}\\"'):
        raise AntennaError(f"GDS path {gds.resolve()} holds braces, quotes or backslashes")
    try:
        magic, rcfile = kit.magic()
    except kit.KitError as error:
        raise AntennaError(str(error)) from None

    # Stale .ext files of an earlier run would be read in place of missing ones.
    folder = Path(runs) / cell
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.ext"):
        stale.unlink()
    (folder / "antenna.tcl").write_text(script(gds.resolve(), cell))

    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "antenna.tcl"],
                            cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    log = folder / "magic.log"
    log.write_text(result.stdout)
    if result.returncode < 0:
        raise AntennaError(f"magic was killed by signal {-result.returncode}, see {log}")
    if result.returncode:
        raise AntennaError(f"magic exited with status {result.returncode}, see {log}")
    return parse(result.stdout, cell, log)


# ------------------------------------------------------------------------------
# Output of Magic
# ------------------------------------------------------------------------------

def parse(text, cell, source="Magic's output"):
    """The Result of one antenna run from the merged stdout and stderr of Magic."""
    lines = text.splitlines()

    def fail(number, problem):
        raise AntennaError(f"{source}, line {number + 1}: {problem}: {lines[number].strip()!r}")

    for number, line in enumerate(lines):
        if FAILURE.search(line):
            fail(number, "Magic reported an error")
        match = MISSING.match(line)
        if match:
            cells = " ".join(name for name in match.group(1).split() if name != "(UNNAMED)")
            raise AntennaError(f"the GDS holds no cell {cell}, only {cells or 'none'}")

    begin = [number for number, line in enumerate(lines) if line == BEGIN]
    end = [number for number, line in enumerate(lines) if line == END]
    summary = [number for number, line in enumerate(lines) if SUMMARY.match(line)]
    if len(begin) != 1 or len(end) != 1 or len(summary) != 1 or not begin[0] < end[0] < summary[0]:
        raise AntennaError(f"{source}: Magic stopped before the end of the antenna step "
                           f"({len(begin)} begin, {len(end)} end and {len(summary)} summary lines)")
    first, last = begin[0], end[0]

    # Magic writes the violation lines to stderr, so they are looked for
    # outside the step too, in case the two streams were merged out of order.
    for number, line in enumerate(lines):
        if not first <= number <= last and (line == FINISHED or any(
                pattern.match(line) for pattern in (INSTANCE, PLANE, RATIO, GATE, AREA))):
            fail(number, "antenna line outside the antenna step")

    marked, scale = SUMMARY.match(lines[summary[0]]).groups()
    marked, scale = int(marked), float(scale)
    warnings = sum(int(match.group(1)) for match in map(WARNINGS.match, lines[:first]) if match)

    # Violation records
    violations = []
    instance = None
    record = None
    finished = False
    for number in range(first + 1, last):
        line = lines[number]
        if finished:
            fail(number, "line after the end of antennacheck")
        if record is not None:
            if len(record) == 1 and (match := RATIO.match(line)):
                record += [float(match.group(1)), float(match.group(2))]
            elif len(record) == 3 and (match := GATE.match(line)):
                record.append(tuple(round(int(value) * scale, 4) for value in match.groups()))
            elif len(record) == 4 and AREA.match(line):
                violations.append(Violation(*record, instance))
                record, instance = None, None
            else:
                fail(number, "unexpected line in a violation record")
        elif instance is None and (match := INSTANCE.match(line)):
            instance = match.group(1)
        elif match := PLANE.match(line):
            record = [match.group(1)]
        elif instance is not None:
            fail(number, "violation record without its plane line")
        elif line == FINISHED:
            finished = True
        elif not STEP.match(line):
            fail(number, "line not understood")
    if record is not None or instance is not None:
        raise AntennaError(f"{source}: the last violation record is cut short")
    if not finished:
        raise AntennaError(f"{source}: antennacheck did not finish")

    # Every violation marks its gate and wire, so either both counts are zero or neither is.
    if bool(violations) != bool(marked):
        raise AntennaError(f"{source}: {len(violations)} violations printed but {marked} areas marked")
    return Result(cell, tuple(violations), marked, warnings)
