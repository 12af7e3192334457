# ------------------------------------------------------------------------------
# latch.py  start from the zero-current state with the start-up latch charged
# ------------------------------------------------------------------------------
# The startup bench starts the zero-current case with SUK, the gate of the
# pull-up switch, at 0 V, as every power-up leaves it. This probe starts the
# same case with SUK at VDD, the state that a loop which dies while the supply
# stays up would leave, and prints when VREF settles within 1 mV.
#
#     python3 runs/probes/startup_latch/latch.py [CORNER ...]
#
# Run from the project's root; it uses 'signoff sim' for the decks of the
# schematic and runs them again with the changed initial state.

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]


def case(corner):
    out = Path(f"build/probes/latch_{corner}")
    subprocess.run(["signoff", "sim", "signoff/wakref.toml", "startup", "--corner", corner, "--schematic",
                    "--out", str(out)], cwd=ROOT, check=True, capture_output=True)
    folder = ROOT / out / "spec" / "startup" / corner
    deck = (folder / "run.sp").read_text()
    if "v(x1.suk)=0" not in deck:
        sys.exit(f"latch: the startup deck at {corner} does not start SUK at 0 V")
    deck = deck.replace("v(x1.suk)=0", "v(x1.suk)={icp}")
    deck = deck[:deck.index("alterparam v0 = 0")] + deck[deck.index(".endc"):]
    deck = deck.replace("wrdata startup_zero.txt vref", "wrdata latch.txt vref")
    # With SUK at VDD and the other nodes at 0 V, the trapezoidal rule stops
    # with 'timestep too small' at 71 fs at ff_hot; Gear integration runs.
    # One thread per ngspice run.
    if deck.count("\ntran ") != 1:
        sys.exit(f"latch: the startup deck at {corner} does not hold one transient")
    deck = deck.replace("\ntran ", "\nset num_threads=1\noption method=gear\ntran ")
    (folder / "latch.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "latch.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode or "Timestep too small" in result.stdout + result.stderr:
        return None, "failed"
    data = np.loadtxt(folder / "latch.txt", skiprows=1)
    time, vref = data[:, 0], data[:, 1]
    final = float(np.loadtxt(folder / "startup_final.txt", skiprows=1)[-1])
    outside = np.nonzero(np.abs(vref - final) > 1e-3)[0]
    settled = time[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(time) else (0.0 if not len(outside) else None)
    return final, settled


def main():
    for corner in sys.argv[1:] or ["ss_cold", "tt", "ff_hot", "sf_hot", "fs_cold", "sf_cold"]:
        final, settled = case(corner)
        if settled == "failed":
            print(f"{corner}: the transient stopped (ngspice failed or reported a timestep too small), no result")
            continue
        shown = "never" if settled is None else f"{settled * 1e3:.2f} ms"
        print(f"{corner}: VREF {final * 1e3:.2f} mV, settled within 1 mV at {shown} with SUK starting at VDD")


if __name__ == "__main__":
    main()
