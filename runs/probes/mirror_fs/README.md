# PMOS mirror headroom at fs and 80 C

The diode MP2 of the mirror takes its gate from the drain of its cascode, so
its V_SG must hold the saturation voltages of MP2 and of the cascode. The
probe runs the committed design at fs, 1.8 V and code 31, and the same design
with an lvt mirror unit, with the command below (repository root).

    python3 runs/probes/mirror_fs/mirror.py

| mirror unit | V_SG at 80 C | MP1 against MP2 at 80 C | VREF rise from 27 to 80 C |
|---|---|---|---|
| pfet_01v8 0.8/20 um (committed) | 0.754 V | +0.01 % | 0.85 mV |
| pfet_01v8_lvt 0.8/20 um | 0.164 V | +1.77 % | 8.00 mV |

With the lvt unit MP2 is pressed into triode, the branches of the mirror part
by 1.8 %, and the rise of VREF at the hot end is more than the trim can take
out at fs_cold. The committed design uses the standard-threshold unit.
