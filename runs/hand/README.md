# Hand calculation of vref

Written by `python3 runs/hand/first_cut.py`, which overwrites it on every run. Run the command from the repository root.

## 1. Method

The unit ratios of M1 to M4 come from `designs/vref.toml`. Equations (14) and (17) of the paper are solved by bisection on x = I/(I_SQ S_U). I_SQ is a point estimate from `isq.sp`, a gate sweep of one nfet_01v8_lvt unit at the geometry of `designs/vref.toml` (W 4 µm, L 8.5 µm, V_DS 1 V, tt, 27 °C), taken where gm/ID has fallen to 2/3 of its weak-inversion peak (i_f = 3), is printed for comparison. The currents use I_SQ of the ACM fit in `runs/fit` at tt, interpolated to 27 °C. `op.sp` runs `netlist/vref.spice` at tt, 27 °C and VDD 1.5 V with every TRIM bit low (code 0) and then high (code 63). The simulated i_FV uses the simulated M_V current and the fitted I_SQ.

## 2. Hand values

The core levels and both values of I_SQ are listed in the following table.

| quantity                        | hand value            |
|---------------------------------|-----------------------|
| x = I/(I_SQ S_U)                | 0.0560                |
| i_F1, M1                        | 0.0280                |
| i_F2, M2                        | 0.0035                |
| i_F3, M3                        | 1.120                 |
| i_F4, M4                        | 4.816                 |
| peak gm/ID of M_U               | 31.68 1/V (n = 1.220) |
| V_G at i_f = 3                  | 439.3 mV              |
| I_SQ, gm/ID point at V_DS = 1 V | 106.3 nA              |
| I_SQ, ACM fit at 27 C           | 103.6 nA              |
| mirror gain a                   | 2                     |
| supply factor                   | 5 I                   |

## 3. Hand against simulation

The hand figures and the operating point are compared in the following table. Rows without a code are at code 0.

| quantity                  | hand         | op.sp, tt, 27 °C, 1.5 V |
|---------------------------|--------------|-------------------------|
| branch current I          | 2.73 nA      | 2.25 nA (I_V/a)         |
| M1 current                | 2.73 nA      | 2.24 nA                 |
| output current I_V        | 5.46 nA      | 4.49 nA                 |
| supply current IDD        | 13.7 nA      | 11.3 nA                 |
| V(X), equation (15)       | 53.9 mV      | 54.7 mV                 |
| i_FV, code 0 (129 units)  | 14.45        | 11.89                   |
| i_FV, code 63 (192 units) | 21.50        | 17.69                   |
| i_F step per LSB          | 0.112        | 0.092                   |
| VREF, code 0              | not computed | 516.8 mV                |
| VREF, code 63             | not computed | 545.1 mV                |
| IDD, code 63              | 13.7 nA      | 11.3 nA                 |
