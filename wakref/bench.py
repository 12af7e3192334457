# ------------------------------------------------------------------------------
# bench.py  command benches of vref for the sign-off
# ------------------------------------------------------------------------------
#
# Run by signoff as 'python3 -m wakref.bench dc' once for each corner and
# condition, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.

import os
import re
import subprocess
import sys
from pathlib import Path

CODE = 31
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(r"^\s*(Error|Fatal)\b|Timestep too small|simulation\(s\) aborted|Transient op started", re.I)


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def injectors(netlist):
    """The start-up injectors: nfet_01v8 devices gated by ST whose drain is GP or PCAS."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == "sky130_fd_pr__nfet_01v8":
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate == "st" and {drain, source} & {"gp", "pcas"}:
                found.append(line)
    return found


def deck(header, netlist, vdd, control):
    trim = [f"VT{bit} t{bit} 0 {vdd if (CODE >> bit) & 1 else 0}" for bit in range(6)]
    return "\n".join([
        "* dc bench of vref", header, netlist,
        "Vdd vdd 0 {vdd}", *trim,
        "X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref",
        ".control", *control, ".endc", ".end", "",
    ])


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=env,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    bad = [line for line in log.splitlines() if ERRORS.search(line)]
    if result.returncode or bad:
        raise BenchError(f"{name}: ngspice failed: {bad[0].strip() if bad else f'exit {result.returncode}'}")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable value in {line.strip()!r}") from None
    return values


def dc():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER")).read_text()
    netlist = Path(setting("SIGNOFF_NETLIST")).read_text()
    vdd = float(setting("SIGNOFF_VDD"))
    control = ["set num_threads=1", "op", "let idd = -i(vdd)*1e9", "let vout = v(vref)*1e3", "print idd", "print vout"]

    removed = injectors(netlist)
    if len(removed) != 2:
        raise BenchError(f"expected the two start-up injectors in the netlist, found {len(removed)}")
    full = simulate(folder, "dc", deck(header, netlist, vdd, control))

    # the same op with the start-up injectors taken out of a copy of the netlist
    stripped = "\n".join(line for line in netlist.splitlines() if line not in removed)
    bare = simulate(folder, "dc_no_startup", deck(header, stripped, vdd, control))

    for name, source in (("idd", full), ("vout", full), ("vout", bare)):
        if name not in source:
            raise BenchError(f"ngspice printed no {name}")
    print(f"idd_na = {full['idd']:.6g}")
    print(f"vref_mv = {full['vout']:.6g}")
    print(f"startup_shift_mv = {abs(full['vout'] - bare['vout']):.6g}")


BENCHES = {"dc": dc}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0] not in BENCHES:
            raise BenchError(f"usage: python3 -m wakref.bench {{{','.join(BENCHES)}}}")
        BENCHES[argv[0]]()
    except (BenchError, OSError) as error:
        print(f"bench: ERROR {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
