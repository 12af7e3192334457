#!/usr/bin/env python3
# ----------------------------------------------------------------
# misread.py
# Read margin and misread rate from pair offsets
# ----------------------------------------------------------------
import math
import pathlib
import re
import statistics
import subprocess

HERE = pathlib.Path(__file__).resolve().parent

# fuse read operating point
SENSE_CURRENT = 1e-6
R_REFERENCE = 5e3
R_INTACT = 0.2e3
R_BLOWN = 10e3


def tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def run_deck():
    result = subprocess.run([str(HERE.parent / "spice.sh"), str(HERE / "pair_offset.sp")],
                            capture_output=True, text=True, check=True)
    rows = re.findall(r"^\d+\t(\S+)\t(\S+)", result.stdout, re.MULTILINE)
    return [float(n) * 1e3 for n, _ in rows], [float(p) * 1e3 for _, p in rows]


def report(name, offsets, margin_intact, margin_blown):
    sigma = statistics.stdev(offsets)
    margin = min(margin_intact, margin_blown)
    per_bit = 0.5 * (tail(margin_intact / sigma) + tail(margin_blown / sigma))
    per_word = 1.0 - (1.0 - per_bit) ** 6
    # a positive offset fights an intact bit, a negative one a blown bit
    wrong = sum(o > margin_intact for o in offsets) + sum(o < -margin_blown for o in offsets)
    print(f"{name}  samples {len(offsets)}  sigma {sigma:.2f} mV  margin/sigma {margin / sigma:.2f}"
          f"  misread per bit {per_bit:.3f}  per word {per_word:.3f}"
          f"  sampled misreads {wrong}/{2 * len(offsets)}  six sigma {6 * sigma:.1f} mV")


def main():
    margin_intact = (R_REFERENCE - R_INTACT) * SENSE_CURRENT * 1e3
    margin_blown = (R_BLOWN - R_REFERENCE) * SENSE_CURRENT * 1e3
    print(f"margin intact {margin_intact:.2f} mV  blown {margin_blown:.2f} mV")
    offsets_n, offsets_p = run_deck()
    report("nfet 1/0.5", offsets_n, margin_intact, margin_blown)
    report("pfet 1/0.5", offsets_p, margin_intact, margin_blown)


if __name__ == "__main__":
    main()
