# ------------------------------------------------------------------------------
# bench.py  command benches of vref for the sign-off
# ------------------------------------------------------------------------------
#
# Run by signoff as 'python3 -m wakref.bench dc' once for each corner and
# condition, with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.

import os
import sys
from pathlib import Path

from . import WakrefError, spice

CODE = 31


class BenchError(WakrefError):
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
    """The last value printed under each name."""
    found = spice.values(spice.run(folder, name, text, BenchError), name, BenchError)
    return {key: every[-1] for key, every in found.items()}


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
