# Hand calculation of the vref first cut

Written by `python3 runs/hand/first_cut.py`, which overwrites it on every run. Run the command from the repository root.

## 1. Method

The unit ratios of M1 to M4 come from `designs/vref.toml`. Equations (14) and (17) of the paper are solved by bisection on x = I/(I_SQ S_U). I_SQ is a point estimate from `isq.sp`, a gate sweep of one nfet_01v8_lvt unit (W 2 µm, L 8.5 µm, V_DS 1 V, tt, 27 °C), taken where gm/ID has fallen to 2/3 of its weak-inversion peak (i_f = 3). The ACM fit replaces it. `op.sp` runs `netlist/vref.spice` at tt, 27 °C and VDD 1.5 V with every TRIM bit low (code 0) and then high (code 63). The simulated i_FV uses the simulated M_V current and the point I_SQ.

## 2. Hand values

The core levels and the point estimate are listed in the following table.

| quantity          | hand value            |
|-------------------|-----------------------|
| x = I/(I_SQ S_U)  | 0.1565                |
| i_F1, M1          | 0.0783                |
| i_F2, M2          | 0.0098                |
| i_F3, M3          | 3.131                 |
| i_F4, M4          | 10.019                |
| peak gm/ID of M_U | 30.37 1/V (n = 1.273) |
| V_G at i_f = 3    | 457.1 mV              |
| I_SQ, gm/ID point | 137.9 nA              |
| mirror gain a     | 2                     |
| supply factor     | 5.5 I                 |

## 3. Hand against simulation

The hand figures and the operating point are compared in the following table. Rows without a code are at code 0.

| quantity                  | hand         | op.sp, tt, 27 °C, 1.5 V |
|---------------------------|--------------|-------------------------|
| branch current I          | 5.08 nA      | 5.31 nA (I_V/a)         |
| M1 current                | 5.08 nA      | 5.31 nA                 |
| output current I_V        | 10.16 nA     | 10.62 nA                |
| supply current IDD        | 27.9 nA      | 29.4 nA                 |
| V(X), equation (15)       | 54.2 mV      | 58.5 mV                 |
| i_FV, code 0 (50 units)   | 15.65        | 16.37                   |
| i_FV, code 63 (113 units) | 35.38        | 37.00                   |
| i_F step per LSB          | 0.313        | 0.327                   |
| VREF, code 0              | not computed | 569.3 mV                |
| VREF, code 63             | not computed | 648.5 mV                |
| IDD, code 63              | 27.9 nA      | 29.4 nA                 |
