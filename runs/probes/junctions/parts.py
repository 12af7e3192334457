#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# parts.py  parts of the load leakage of the committed vref
# ------------------------------------------------------------------------------

# The leakage check of wakref size, at code 31, ff, 80 C and the output
# current of the sizing report, with the junctions and the off switches of
# the load taken in or left out one at a time. Run from the project's root:
#
#     python3 runs/probes/junctions/parts.py

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from wakref import design as designs, spice, vref_sweeps  # noqa: E402

CODE = 31


def chain(circuit, current, junctions, switches, gate_edges=True):
    lines = [f"IV 0 vref DC {current:.6e}", "VSUB sub 0 0"]
    for strip in circuit.strips:
        if not strip.name.startswith(("MV", "SW")):
            continue
        for device in designs.strip_devices(strip):
            gate = device.gate
            if device.name.startswith("SW"):
                off = (CODE >> int(device.name[2])) & 1
                if off and not switches:
                    continue
                gate = "0" if off else "vdd"
            pd, ps = (device.pd, device.ps) if gate_edges else (device.pd - device.w, device.ps - device.w)
            drawn = (f" ad={device.ad:g} as={device.as_:g} pd={pd:g} ps={ps:g}" if junctions
                     else " ad=0 as=0 pd=0 ps=0")
            nets = [net.lower() if net != "VSS" else "0" for net in (device.drain, device.source)]
            lines.append(f"X{device.name} {nets[0]} {gate.lower()} {nets[1]} sub {device.model} "
                         f"w={device.w:g} l={device.l:g}{drawn}")
    return lines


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
