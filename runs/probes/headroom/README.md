# Headroom of vref at 1.2 V

`op.py` runs one operating point of a vref netlist at a process, temperature,
supply and trim code, and prints the node voltages and, for every device
between two named nets, |V_DS| and its saturation voltage. For
`nfet_01v8_lvt` and `pfet_01v8_lvt` the saturation voltage is the ACM one,
U_T (3 + sqrt(1 + i_f)), with i_f = |I_D| / (I_SQ W/L) and I_SQ of the
project's fit in `runs/fit` at the process, interpolated in temperature. The
fit has no `pfet_01v8`, so for the standard-threshold mirror of the
former design it uses 2 U_T + 2 I_D / (n g_m) with n = 1 + g_mb/g_m,
which equals 4 U_T in weak inversion for an ideal device and reads high for
this model, whose subthreshold slope is steeper than its body effect.

    python3 runs/probes/headroom/op.py netlist/vref.spice ss -20 1.2 high high 31 200

## The former design at 1.2 V, code 31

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
cold corners and at fs_cold (listed in *Design review*, Section 5),
so it is not on main.

## The reworked design at 1.2 V, code 31

The reworked design has a mirror of stacked `pfet_01v8_lvt` units without
cascodes, M1c stacked on M1 as a diode whose gate GC biases M2c, and no PCAS
branch. `op.py` skips the inner units of the stacks, whose nodes it cannot
name, so the mirror stacks are judged by the dc bench of the sign-off, which
prints the least margin of each branch at 1.2 V. The core of
`netlist/vref.spice` (M4 33S, 129 fixed units), from

    python3 runs/probes/headroom/op.py netlist/vref.spice P T 1.2 typical typical 31 400

| condition | GP | GC | D2 | G12 | X | margin of M2 | margin of M2c |
|---|---|---|---|---|---|---|---|
| ss, -20 C | 0.527 V | 0.715 V | 0.333 V | 0.317 V | 0.047 V | 198.7 mV | 107.0 mV |
| sf, -20 C | 0.479 V | 0.614 V | 0.287 V | 0.271 V | 0.047 V | 152.8 mV | 104.3 mV |
| fs, -20 C | 0.780 V | 0.732 V | 0.342 V | 0.326 V | 0.047 V | 208.4 mV | 350.5 mV |
| tt, 27 C | 0.687 V | 0.589 V | 0.277 V | 0.258 V | 0.055 V | 119.3 mV | 305.7 mV |
| ff, 80 C | 0.860 V | 0.449 V | 0.216 V | 0.191 V | 0.064 V | 30.6 mV | 522.1 mV |
| sf, 80 C | 0.611 V | 0.430 V | 0.206 V | 0.183 V | 0.064 V | 20.9 mV | 283.0 mV |
| fs, 80 C | 0.906 V | 0.551 V | 0.262 V | 0.238 V | 0.064 V | 76.7 mV | 521.3 mV |

Every margin is positive. The least, 20.9 mV of M2 at sf and 80 C, is where
G12 is lowest. `stack.py` gives the V_SG of a diode stack of four units at
1.5 nA and the current of an equal stack over V_SD; its table is in
*vref voltage reference*, Section 1.

`pullup.py` gives a second simulation of what the start-up circuit draws once
the loop runs, against the `startup_idd_na` figure of the dc bench. On this
design it prints

    ff, 80 C, 1.8 V, code 31: supply 14.97 nA, pull-up 1.319 pA

On the design sized just before, with an lvt SUSW (M4 32S, 119 fixed units),
it printed a pull-up current of 1.54 nA, where the dc bench of the sign-off
run on that design's extraction gave `startup_idd_na` = 1.5399 at ff_hot. With the
hvt SUSW the pull-up leak falls below the other leaks of the start-up circuit,
which `startup_idd_na` (the change of the supply current when the whole
start-up circuit is removed) also counts.
