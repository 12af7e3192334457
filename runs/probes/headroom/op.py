# ------------------------------------------------------------------------------
# op.py  operating point of the vref schematic at a corner, with the
#        saturation margin of each device between two named nets
# ------------------------------------------------------------------------------
# Usage: python3 runs/probes/headroom/op.py NETLIST PROCESS TEMP VDD [RES CAP]
# Prints node voltages and, per device, |V_DS| and V_DSsat = 2 U_T + 2 I_D/(n g_m)
# with n = 1 + g_mb/g_m (the ACM saturation voltage U_T (3 + sqrt(1 + i_f))).

import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from wakref import kit  # noqa: E402

K_Q = 8.617333e-5


def header(process, temp, vdd, res="typical", cap="typical"):
    lib = Path(kit.root()) / "sky130A/libs.tech/combined"
    rc = {"typical": "nom", "high": "high", "low": "low"}
    r, c = rc[res], rc[cap]
    rescap = "res_typical__cap_typical" if (r, c) == ("nom", "nom") else f"res_{r}__cap_{c}"
    names = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{r}.spice",
             f"continuous/parameters_cap_{c}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    params = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return "\n".join(params + [f".include {lib / n}" for n in names] + [f".temp {temp}"])


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        w = line.split()
        if len(w) > 5 and w[0][0] in "xX" and "fet" in w[5]:
            found.append((w[0], w[1], w[2], w[3], w[5]))
    return found


def main():
    path, process, temp, vdd = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
    res, cap = (sys.argv[5], sys.argv[6]) if len(sys.argv) > 6 else ("typical", "typical")
    code = int(sys.argv[7]) if len(sys.argv) > 7 else 31
    netlist = Path(path).read_text()
    internal = re.compile(r"_N\d+$|_CUT\d+$|_MID\d*$")
    chosen = [d for d in devices(netlist) if not internal.search(d[1]) and not internal.search(d[3])]
    nodes = sorted({n for d in chosen for n in (d[1], d[2], d[3])} | {"VREF", "X"})
    lines = [f"let n_{n.lower()} = v(x1.{n.lower()})" if n not in ("VDD", "VSS", "VREF") else "" for n in nodes]
    prints = []
    for name, dr, g, s, model in chosen:
        m = f"@m.x1.{name.lower()}.m{model.lower()}"
        prints += [f"print {m}[id] {m}[gm] {m}[gmbs] {m}[vds]"]
    trim = [f"VT{b} t{b} 0 {vdd if (code >> b) & 1 else 0}" for b in range(6)]
    deck = "\n".join(["* op", header(process, temp, vdd, res, cap), netlist, f"Vdd vdd 0 {vdd}", *trim,
                      "X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref", ".control", "set num_threads=1", "op",
                      "print -i(vdd)", *(f"print v(x1.{n.lower()})" for n in nodes if n not in ("VDD", "VSS", "VREF")),
                      "print v(vref)", *prints, ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "op.sp").write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=std\nset ng_nomodcheck\n")
        out = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True).stdout
    values = {}
    for line in out.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                values[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    ut = K_Q * (temp + 273.15)
    fits = {}
    for dev in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        import tomllib
        import numpy as np
        fit = tomllib.loads((Path(__file__).resolve().parents[2] / "fit" / f"{dev}-{process}.toml").read_text())
        pts = sorted(fit["point"], key=lambda q: q["temp"])
        fits["sky130_fd_pr__" + dev] = float(np.interp(temp, [q["temp"] for q in pts], [q["isq"] for q in pts]))
    geometry = {}
    for line in netlist.splitlines():
        w_ = line.split()
        if len(w_) > 5 and w_[0][0] in "xX":
            kv = dict(x.split("=") for x in w_[6:] if "=" in x)
            geometry[w_[0]] = (float(kv.get("w", 1)), float(kv.get("l", 1)))
    print(f"{process} {temp} C {vdd} V  idd {values.get('-i(vdd)', float('nan')) * 1e9:.2f} nA  vref {values.get('v(vref)', 0):.4f}")
    print("  " + "  ".join(f"{n}={values.get(f'v(x1.{n.lower()})', float('nan')):.3f}" for n in nodes if n not in ("VDD", "VSS", "VREF")))
    rows = []
    for name, dr, g, s, model in chosen:
        m = f"@m.x1.{name.lower()}.m{model.lower()}"
        i, gm, gmb, vds = (values.get(f"{m}[{k}]") for k in ("id", "gm", "gmbs", "vds"))
        if None in (i, gm, gmb, vds) or gm == 0:
            continue
        n = 1 + gmb / gm
        vsat = 2 * ut + 2 * abs(i) / (n * abs(gm))
        if model in fits:
            w_, l_ = geometry[name]
            vsat = ut * (3 + (1 + abs(i) / (fits[model] * w_ / l_)) ** 0.5)
        rows.append((abs(vds) - vsat, name, dr, g, s, abs(vds), vsat, abs(i)))
    for margin, name, dr, g, s, vds, vsat, i in sorted(rows)[:int(sys.argv[8]) if len(sys.argv) > 8 else 40]:
        print(f"  {name:12s} d={dr:6s} g={g:6s} s={s:6s} vds {vds * 1e3:7.1f} vsat {vsat * 1e3:6.1f} margin {margin * 1e3:7.1f} mV  id {i * 1e9:6.2f} nA")


if __name__ == "__main__":
    main()
