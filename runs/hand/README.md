# Hand calculation of the vref first cut

Written by `python3 runs/hand/first_cut.py`, which overwrites it on every run. Run the command from the repository root.

## 1. Method

The unit ratios of M1 to M4 come from `designs/vref.toml`. Equations (14) and (17) of the paper are solved by bisection on x = I/(I_SQ S_U). I_SQ is a point estimate from `isq.sp`, a gate sweep of one nfet_01v8_lvt unit (W 2 µm, L 8.5 µm, V_DS 1 V, tt, 27 °C), taken where gm/ID has fallen to 2/3 of its weak-inversion peak (i_f = 3). The ACM fit replaces it. `op.sp` runs `netlist/vref.spice` at tt, 27 °C and VDD 1.5 V with every TRIM bit low (code 0) and then high (code 63). The simulated i_FV uses the simulated M_V current and the point I_SQ.

## 2. Hand values

The core levels and the point estimate are listed in the following table.

| quantity          | hand value            |
|-------------------|-----------------------|
| x = I/(I_SQ S_U)  | 0.1044                |
| i_F1, M1          | 0.0522                |
| i_F2, M2          | 0.0065                |
| i_F3, M3          | 2.089                 |
| i_F4, M4          | 7.519                 |
| peak gm/ID of M_U | 30.37 1/V (n = 1.273) |
| V_G at i_f = 3    | 457.1 mV              |
| I_SQ, gm/ID point | 68.9 nA               |
| mirror gain a     | 2                     |
| supply factor     | 5.5 I                 |

## 3. Hand against simulation

The hand figures and the operating point are compared in the following table. Rows without a code are at code 0.

| quantity                  | hand         | op.sp, tt, 27 °C, 1.5 V |
|---------------------------|--------------|-------------------------|
| branch current I          | 3.39 nA      | 5.65 nA (I_V/a)         |
| M1 current                | 3.39 nA      | 5.65 nA                 |
| output current I_V        | 6.78 nA      | 11.29 nA                |
| supply current IDD        | 18.6 nA      | 31.2 nA                 |
| V(X), equation (15)       | 54.1 mV      | 56.1 mV                 |
| i_FV, code 0 (77 units)   | 16.08        | 26.81                   |
| i_FV, code 63 (140 units) | 29.24        | 48.73                   |
| i_F step per LSB          | 0.209        | 0.348                   |
| VREF, code 0              | not computed | 546.1 mV                |
| VREF, code 63             | not computed | 596.8 mV                |
| IDD, code 63              | 18.6 nA      | 31.1 nA                 |
