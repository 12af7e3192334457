# ------------------------------------------------------------------------------
# pullup.py  current of the start-up pull-up of vref once the loop runs
# ------------------------------------------------------------------------------
# Usage, from the project's root: python3 runs/probes/headroom/pullup.py
# One operating point of netlist/vref.spice at ff, 80 C, 1.8 V, low R and C,
# code 31, with the models of op.py; prints the supply current and the current
# through the top unit of the VREF-gated pull-up stack SUPU.

import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op  # noqa: E402

PROBE = "@m.x1.xsupu1_1.msky130_fd_pr__pfet_01v8_hvt[id]"


def main():
    netlist = Path("netlist/vref.spice").read_text()
    trim = [f"VT{bit} t{bit} 0 {1.8 if (31 >> bit) & 1 else 0}" for bit in range(6)]
    deck = "\n".join(["* pull-up current", op.header("ff", 80, 1.8, "low", "low"), netlist, "Vdd vdd 0 1.8", *trim,
                      "X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref", ".control", "set num_threads=1", "op", "print -i(vdd)", f"print {PROBE}",
                      ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "pullup.sp").write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=std\nset ng_nomodcheck\n")
        out = subprocess.run(["ngspice", "-b", "pullup.sp"], cwd=folder, capture_output=True, text=True).stdout
    values = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().lower() in ("-i(vdd)", PROBE.lower()):
            values[name.strip().lower()] = float(value)
    try:
        idd, pullup = values["-i(vdd)"], abs(values[PROBE.lower()])
    except KeyError:
        sys.exit("pullup: ngspice printed no supply or pull-up current")
    print(f"ff, 80 C, 1.8 V, code 31: supply {idd * 1e9:.2f} nA, pull-up {pullup * 1e12:.4g} pA")


if __name__ == "__main__":
    main()
