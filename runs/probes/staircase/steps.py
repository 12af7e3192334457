#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# steps.py  trim staircase of the kept tt sweeps
# ------------------------------------------------------------------------------

# For each kept tt scan of the tests, the steps of the trim at 27 C, the code
# of equation (32) with the mean step and with the measured steps, the code
# where the least-squares slope crosses zero, and the best box code. Run from
# the project's root:
#
#     python3 runs/probes/staircase/steps.py

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from wakref import measure  # noqa: E402

CASES = ("vref_tt", "vref_tt_present")


def main():
    for case in CASES:
        folder = ROOT / "tests" / "cases" / "measure" / case
        temps, _ = measure._sweep(folder, 0, prefix="scan")
        scan = {code: measure._sweep(folder, code, temps, prefix="scan")[1] for code in range(64)}
        ambient = np.array([np.interp(27.0, temps, scan[code]) for code in range(64)])
        estimate, _ = measure.vhat0(temps, scan[0], scan[63])
        mean_step = round((estimate - ambient[0]) / ((ambient[63] - ambient[0]) / 63))
        stepped = measure.trimmed_tc(temps, scan, dict(enumerate(ambient)))
        slopes = np.array([measure.line_fit(temps, scan[code])[0] for code in range(64)])
        zero = float(np.interp(0.0, slopes, np.arange(64)))
        steps = np.diff(ambient) * 1e6
        print(f"{case}: steps {steps[0]:.1f} uV at code 0 and {steps[-1]:.1f} uV at code 63, code of (32) "
              f"{mean_step} with the mean step and {stepped['trim_code']} with the measured steps, "
              f"zero of the least-squares slope at code {zero:.1f}, best box code {stepped['best_code']}")


if __name__ == "__main__":
    main()
