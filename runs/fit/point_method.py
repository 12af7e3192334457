# ------------------------------------------------------------------------------
# point_method.py  gm/ID point extraction against the zero-TC check
# ------------------------------------------------------------------------------
#
# Run from the repository root after 'wakref fit', which leaves the sweeps of
# nfet_01v8_lvt at tt in build/fit. Prints the level of equation (11) by the
# gm/ID point method and the swept level of the zero-TC check in its I_SQ.

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from wakref import acm, fit  # noqa: E402

# swept level of tests/test_zero_tc.py and the fitted I_SQ it was taken with
SWEPT, SWEPT_ISQ = 9.00, 207.7e-9


def main():
    settings = fit.load_settings("designs/fit.toml")
    job = next(job for job in fit.jobs(settings, Path("unused"), "build/fit", ["tt"]) if job.device["polarity"] == "n")
    points = []
    for temp in job.temps:
        vg, drain = fit.read_sweep(job.folder / f"sweep_{temp:g}.txt", job.points)
        ratio = np.gradient(np.log(drain), vg)
        peak = int(np.argmax(ratio[: len(ratio) // 2]))
        n = 1.0 / (ratio[peak] * acm.thermal_voltage(temp))
        third = peak + int(np.argmin(abs(ratio[peak:] - ratio[peak] * 2 / 3)))
        points.append((temp, drain[third] / (3 * job.w / job.l), n, vg[third]))
    temps, isq, n, vt = (np.array(column) for column in zip(*points))
    line = acm.vt_line(temps, vt)
    n27, isq27 = float(np.interp(27, temps, n)), float(np.interp(27, temps, isq))
    predicted = acm.zero_tc_if(line["kvt"], n27)
    print(f"gm/ID point method at tt: n {n27:.3f}, I_SQ {isq27 * 1e9:.1f} nA at 27 C, k_VT {line['kvt'] * 1e3:.1f} mV")
    print(f"equation (11) {predicted:.2f}, swept level in this I_SQ {SWEPT * SWEPT_ISQ / isq27:.2f}")


if __name__ == "__main__":
    main()
