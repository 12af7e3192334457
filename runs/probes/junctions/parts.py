#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# parts.py  parts of the load leakage of the committed vref
# ------------------------------------------------------------------------------

# The leakage check of wakref size, at code 31, ff, 80 C and the output
# current of the sizing report, with the junctions and the off switches of
# the load taken in or left out one at a time. Run from the project's root:
#
#     python3 runs/probes/junctions/parts.py

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from wakref import design as designs, spice, vref_sweeps  # noqa: E402

CODE = 31


def chain(circuit, current, junctions, switches, gate_edges=True):
    """The load of the leakage check, with its junctions and off switches taken in or left out."""
    lines = vref_sweeps.load_chain(circuit, CODE, current, drawn=True)
    widths = {strip.name: strip.w for strip in circuit.strips}
    kept = []
    for line in lines:
        fields = line.split()
        name = fields[0][1:]
        if name.startswith("SW") and fields[2] == "0" and not switches:
            continue
        if not junctions:
            line = re.sub(r"\b(ad|as|pd|ps)=\S+", lambda match: f"{match.group(1)}=0", line)
        elif not gate_edges and name.startswith(("MV", "SW")):
            width = widths[name.rsplit("_", 1)[0]]
            line = re.sub(r"\b(pd|ps)=(\S+)", lambda match: f"{match.group(1)}={float(match.group(2)) - width:g}",
                          line)
        kept.append(line)
    return kept


def operating_point(lines):
    deck = "\n".join(["* parts of the load leakage", f".lib {spice.library()} ff", ".temp 80", "Vdd vdd 0 1.8",
                      *lines, ".control", "op", "print v(vref)", "print i(vsub)", ".endc", ".end", ""])
    values = vref_sweeps.run(deck, "parts")
    return values["v(vref)"][0], abs(values["i(vsub)"][0])


def main():
    circuit = designs.expand(designs.load(ROOT / "designs" / "vref.toml"))
    current = tomllib.loads((ROOT / "runs" / "size" / "report.toml").read_text())["output_current_ff_hot"]
    bare, _ = operating_point(chain(circuit, current, False, False))
    for name, parts in (("junctions and off switches", (True, True)), ("junctions alone", (True, False)),
                        ("off switches alone", (False, True)),
                        ("junctions without the gate edges, off switches", (True, True, False))):
        vref, leak = operating_point(chain(circuit, current, *parts))
        print(f"{name}: VREF moves by {(bare - vref) * 1e3:.3f} mV, substrate current {leak * 1e12:.1f} pA")


if __name__ == "__main__":
    main()
