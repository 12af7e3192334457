# Probe fuse_settle: VREF movement from a late fuse read

## 1. Setup

No `vref` netlist existed when this probe was made, so it is a hand estimate. Equation (9) of the reference paper gives VREF = V0 + (T/T_R)(n U_TR F(i_F) + k_VT), so a word that moves i_F from i_FMIN to i_FMAX moves VREF by n U_T (F(i_FMAX) - F(i_FMIN)) at temperature T. The lines of codes 0 and 63 meet near 0 K, so the span also equals T times the change of the temperature slope. `trim_range.py` evaluates this with the ACM function F of equation (4) for the sky130 range of i_F 18 to 25 (Design review of the architecture, DR-5) and the paper's range of 37 to 59 (Table I of the paper), with slope factors n of 1.2 to 1.4.

## 2. Command

```sh
cd runs/probes/fuse_settle
./trim_range.py
```

## 3. Result

The span of VREF between codes 0 and 63 is given in the following table.

| i_F range         | n   | span at 27 °C | span at 80 °C | slope change | LSB     |
|-------------------|-----|---------------|---------------|--------------|---------|
| sky130, 18 to 25  | 1.2 | 29.2 mV       | 34.3 mV       |  97 µV/K     | 0.46 mV |
| sky130, 18 to 25  | 1.3 | 31.6 mV       | 37.2 mV       | 105 µV/K     | 0.50 mV |
| sky130, 18 to 25  | 1.4 | 34.0 mV       | 40.0 mV       | 113 µV/K     | 0.54 mV |
| paper, 37 to 59   | 1.3 | 62.2 mV       | 73.1 mV       | 207 µV/K     | 0.99 mV |

The spans of the table are a hand estimate made before a netlist existed. On the present design the span between codes 0 and 63 at tt is 38.7 mV at 27 °C and 46.9 mV at 80 °C, read from the kept tt scan of the extracted cell of commit 5f6d178 (`tests/cases/measure/vref_tt_present`, VREF at 27 °C taken between the points at 25 and 30 °C). The steps at 27 °C are 0.71 mV at code 0 and 0.50 mV at code 63 (`runs/probes/staircase`).

The last line of the script estimates the settling of a full-range word change from the M_V gate capacitance near 30 pF, the 16 nA output branch and the pole near 1 kHz of *wakref architecture*, Section 7. That settling estimate is withdrawn (Section 4).

## 4. Conclusion

The case holds. The startup testbench drives TRIM0 to TRIM5 from ideal sources with a fixed word, so its settling time never includes the read. When the read path supplies the word, VREF sits at whatever word the hold latch wakes with until the read completes, and a read that completes 20 ms after the ramp moves VREF by up to the trim span of the present design (Section 3). At 27 °C that is 39 times the 1 mV window of `startup.t_settle_ms`, and two steps already leave it. The fuse testbench counts all six bits wrong unless VREF, with `fuse_read` attached and the word read from the fuses, stays within 1 mV of its final value from 10 ms after VDD reaches the corner's value. The figure is `fuse.t_settle_ms`, at most 10 ms, under its own row `fuse_settle`. No project run gives the settling time of a word change, and a full-range change does not settle within 1 mV in 0.5 ms, so the read must leave several time constants of VREF before 10 ms.
