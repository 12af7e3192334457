# Hand calculation of vref

Written by `python3 runs/hand/first_cut.py`, which overwrites it on every run. Run the command from the repository root.

## 1. Method

The unit ratios of M1 to M4 come from `designs/vref.toml`. Equations (14) and (17) of the paper are solved by bisection on x = I/(I_SQ S_U). I_SQ is a point estimate from `isq.sp`, a gate sweep of one nfet_01v8_lvt unit at the geometry of `designs/vref.toml` (W 4.5 µm, L 8.5 µm, V_DS 1 V, tt, 27 °C), taken where gm/ID has fallen to 2/3 of its weak-inversion peak (i_f = 3), is printed for comparison. The currents use I_SQ of the ACM fit in `runs/fit` at tt, interpolated to 27 °C. `op.sp` runs `netlist/vref.spice` at tt, 27 °C and VDD 1.5 V with every TRIM bit low (code 0) and then high (code 63). The simulated i_FV uses the simulated M_V current and the fitted I_SQ.

## 2. Hand values

The core levels and both values of I_SQ are listed in the following table.

| quantity                        | hand value            |
|---------------------------------|-----------------------|
| x = I/(I_SQ S_U)                | 0.0724                |
| i_F1, M1                        | 0.0362                |
| i_F2, M2                        | 0.0045                |
| i_F3, M3                        | 1.449                 |
| i_F4, M4                        | 5.796                 |
| peak gm/ID of M_U               | 31.98 1/V (n = 1.209) |
| V_G at i_f = 3                  | 435.0 mV              |
| I_SQ, gm/ID point at V_DS = 1 V | 99.2 nA               |
| I_SQ, ACM fit at 27 C           | 101.0 nA              |
| mirror gain a                   | 2                     |
| supply factor                   | 5 I                   |

## 3. Hand against simulation

The hand figures and the operating point are compared in the following table. Rows without a code are at code 0.

| quantity                  | hand         | op.sp, tt, 27 °C, 1.5 V |
|---------------------------|--------------|-------------------------|
| branch current I          | 3.87 nA      | 3.64 nA (I_V/a)         |
| M1 current                | 3.87 nA      | 3.64 nA                 |
| output current I_V        | 7.74 nA      | 7.28 nA                 |
| supply current IDD        | 19.4 nA      | 18.2 nA                 |
| V(X), equation (15)       | 54.0 mV      | 55.0 mV                 |
| i_FV, code 0 (105 units)  | 15.21        | 14.30                   |
| i_FV, code 63 (168 units) | 24.34        | 22.87                   |
| i_F step per LSB          | 0.145        | 0.136                   |
| VREF, code 0              | not computed | 526.3 mV                |
| VREF, code 63             | not computed | 562.0 mV                |
| IDD, code 63              | 19.4 nA      | 18.2 nA                 |
