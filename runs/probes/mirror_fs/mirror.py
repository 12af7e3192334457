# ------------------------------------------------------------------------------
# mirror.py  PMOS mirror headroom at fs and 80 C
# ------------------------------------------------------------------------------
#
# Run from the repository root. Prints V_SG of the mirror, the branch currents
# of MP1 and MP2 and the rise of VREF from 27 to 80 C at fs, 1.8 V and code 31,
# for the committed design and for the same design with an lvt mirror unit.

import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from wakref import design, vref_sweeps  # noqa: E402


def probe(name, circuit, model):
    currents = [f"@m.x1.{device}.m{model}[id]" for device in ("xmp1_1_1", "xmp2_1_1")]
    control = ["option temp=80", "op", "print v(x1.gp)", *[f"print {current}" for current in currents],
               "print v(vref)", "option temp=27", "op", "print v(vref)"]
    values = vref_sweeps.run(vref_sweeps.reference_deck(circuit, "mirror", "fs", 1.8, 31, control), "mirror")
    mp1, mp2 = (values[current.lower()][0] for current in currents)
    hot, room = values["v(vref)"]
    print(f"{name:28} V_SG {1.8 - values['v(x1.gp)'][0]:.3f} V   MP1/MP2 {mp1 / mp2 - 1:+.2%}   "
          f"VREF rise 27 to 80 C {(hot - room) * 1e3:.2f} mV")


def main():
    committed = design.load("designs/vref.toml")
    probe(f"committed ({committed['pmos_unit']['model'][14:]})", design.expand(committed),
          committed["pmos_unit"]["model"])
    lvt = copy.deepcopy(committed)
    lvt["pmos_unit"]["model"] = "sky130_fd_pr__pfet_01v8_lvt"
    probe("same with an lvt mirror", design.expand(lvt), lvt["pmos_unit"]["model"])


if __name__ == "__main__":
    main()
