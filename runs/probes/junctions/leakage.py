#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# leakage.py  load leakage of the committed vref at ff and 80 C
# ------------------------------------------------------------------------------

# Runs the leakage check of wakref size on designs/vref.toml at the output
# current of its sizing report, with the junctions of the netlist writer.
# Run from the project's root:
#
#     python3 runs/probes/junctions/leakage.py

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from wakref import design as designs, vref_sweeps  # noqa: E402


def main():
    design = designs.load(ROOT / "designs" / "vref.toml")
    report = tomllib.loads((ROOT / "runs" / "size" / "report.toml").read_text())
    current = report["output_current_ff_hot"]
    shift = vref_sweeps.leakage_shift(designs.expand(design), 31, current)
    print(f"code 31, {current * 1e9:.3f} nA at ff and 80 C: VREF moves by {shift['shift'] * 1e3:.3f} mV, "
          f"substrate current {shift['leak'] * 1e12:.1f} pA")


if __name__ == "__main__":
    main()
