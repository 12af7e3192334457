# Headroom of vref at 1.2 V

`op.py` runs one operating point of a vref netlist at a process, temperature,
supply and trim code, and prints the node voltages and, for every device
between two named nets, |V_DS| and its saturation voltage. For
`nfet_01v8_lvt` and `pfet_01v8_lvt` the saturation voltage is the ACM one,
U_T (3 + sqrt(1 + i_f)), with i_f = |I_D| / (I_SQ W/L) and I_SQ of the
project's fit in `runs/fit` at the process, interpolated in temperature. The
fit has no `pfet_01v8`, so for the standard-threshold mirror of the
signed-off design it uses 2 U_T + 2 I_D / (n g_m) with n = 1 + g_mb/g_m,
which equals 4 U_T in weak inversion for an ideal device and reads high for
this model, whose subthreshold slope is steeper than its body effect.

    python3 runs/probes/headroom/op.py netlist/vref.spice ss -20 1.2 high high 31 200

## The signed-off design at 1.2 V, code 31

The least margins of `netlist/vref.spice` (the design of commit 39793de), from
the command above at each condition:

| condition | GP | PCAS | M5c | M2c | MP2 | M1c | M2 |
|---|---|---|---|---|---|---|---|
| ss, -20 C | 0.211 V | 0.088 V | -85.0 mV (2.6 mV across) | -16.0 mV | -22.8 mV | 101.9 mV | 5.6 mV |
| sf, -20 C | | | -86.6 mV | -46.5 mV | -25.9 mV | 55.6 mV | 3.3 mV |
| tt, 27 C | | | -89.9 mV | 39.3 mV | -22.3 mV | 4.0 mV | 4.7 mV |
| ff, 80 C | | | -73.1 mV | 101.8 mV | -21.8 mV | -93.9 mV | 3.7 mV |
| fs, 80 C | | | -44.1 mV | 134.6 mV | -21.4 mV | -57.8 mV | 3.8 mV |

M5c and the mirror units are short of saturation at every condition, M2c at
the cold ones, and the self-cascode M1c at the hot ones, where the V_GS of M1
is about 0.2 V and cannot hold two saturation voltages.

## A first repair, not adopted

The branch `wip/issue-11` holds a repair: `pfet_01v8_lvt` mirror units with
MP2 a plain diode and the other branches cascoded, M1 a plain diode, M2c
gated by VREF, M5 with its cascode M5c under a PCAS stack of twelve
0.42/20 um lvt units, and a start-up pull-up switched off by a copy of the
mirror. On its schematic, before the last sizing, `op.py` gave a least margin
of 21.5 to 52.6 mV at the seven conditions above and at sf and fs at the
other temperature ends. Sized by `wakref size` (M4 37S, 78 fixed units,
branch 1.96 nA at tt), its sign-off on the extracted netlist failed at the
cold corners and at fs_cold (listed in `doc/design_review.rst`, Section 5),
so it is not on main.
