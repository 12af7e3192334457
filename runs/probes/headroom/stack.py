# ------------------------------------------------------------------------------
# stack.py  V_SG and output current of stacked lvt PMOS units
# ------------------------------------------------------------------------------
# Prints, for a stack of N series pfet_01v8_lvt units of 0.42/20 um, the V_SG
# of the diode-connected stack at 1.5 nA and the current of an equal stack at
# that V_SG over V_SD, at the five processes and temperature ends. Run from
# the project's root:
#
#     python3 runs/probes/headroom/stack.py

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from wakref import kit  # noqa: E402

MODEL   = "sky130_fd_pr__pfet_01v8_lvt"
WIDTH   = 0.42
LENGTH  = 20.0
CURRENT = 1.5e-9
VDD     = 1.5
CASES   = [("ss", -20), ("sf", -20), ("tt", 27), ("ff", 80), ("fs", 80)]
SERIES  = [1, 4, 8]
V_SD    = [0.2, 0.3, 0.5, 0.8, 1.2]


def stack(prefix, drain, count):
    nodes = ["vdd"] + [f"{prefix}{index}" for index in range(1, count)] + [drain]
    return [f"X{prefix}{index} {nodes[index + 1]} g {nodes[index]} vdd {MODEL} w={WIDTH} l={LENGTH}"
            for index in range(count)]


def deck(process, temp, count):
    return "\n".join([
        "* stacked lvt PMOS units",
        f".lib {kit.models()} {process}",
        f".temp {temp}",
        f"Vdd vdd 0 {VDD}",
        *stack("a", "g", count),
        f"Ibias g 0 {CURRENT}",
        *stack("b", "d", count),
        "Vd d 0 0",
        ".control",
        "op",
        "print v(vdd)-v(g)",
        *[f"alter Vd dc={VDD - vsd:g}\nop\nprint i(Vd)" for vsd in V_SD],
        ".endc",
        ".end",
        "",
    ])


def main():
    print("| process | T | N | V_SG | " + " | ".join(f"I at {vsd:g} V" for vsd in V_SD) + " |")
    print("|---|---|---|---|" + "---|" * len(V_SD))
    with tempfile.TemporaryDirectory() as folder:
        for process, temp in CASES:
            for count in SERIES:
                path = Path(folder) / "stack.sp"
                path.write_text(deck(process, temp, count))
                out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True).stdout
                vsg = re.findall(r"v\(vdd\)-v\(g\) = (\S+)", out)
                currents = re.findall(r"i\(vd\) = (\S+)", out, re.I)
                if len(vsg) != 1 or len(currents) != len(V_SD):
                    sys.exit(f"stack: ngspice printed {len(vsg)} V_SG and {len(currents)} currents at "
                             f"{process} {temp} C, N = {count}")
                cells = " | ".join(f"{abs(float(value)) * 1e9:.3f} nA" for value in currents)
                print(f"| {process} | {temp} C | {count} | {float(vsg[0]):.3f} V | {cells} |")


if __name__ == "__main__":
    main()
