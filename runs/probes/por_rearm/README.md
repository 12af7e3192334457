# Probe por_rearm: RC power-on detector after a supply dip

## 1. Setup

A 1 pF capacitor is charged from VDD through a `sky130_fd_pr__pfet_01v8` of W = 0.42 µm and L = 20 µm with its gate at VSS. An inverter of 1/0.5 µm devices on the capacitor gives the power-on pulse. A cross-coupled latch of 1/0.5 µm devices stands in for one hold latch bit. It is written to q = 1 once, 20 µs after the first ramp, by an ideal write pulse that is independent of the power-on pulse, and 10 fF on q makes a latch that has lost its state wake with q = 0.

VDD ramps to 1.2 V in 10 µs, holds for 2 ms, falls in 10 µs to the dip level, stays there for 1 ms and ramps back to 1.2 V in 10 µs. The dips are 0.3, 0.2, 0.1 and 0 V, at tt and 27 °C, ff and 80 °C, and ss and -20 °C. This is a probe of the principle and not of the read path's own detector.

## 2. Command

```sh
cd runs/probes/por_rearm
./run.sh
```

One corner alone runs as `../spice.sh rc_por.sp CORNER=tt TEMP=27`. The three corners take about 27 s of CPU.

## 3. Result

The following table gives the capacitor voltage at the end of the first ramp and at the start of the second ramp, the width of the power-on pulse above 0.6 V on each ramp, and the latch output 1 ms after the second ramp.

| corner | temperature | dip   | capacitor, end of first ramp | first pulse | capacitor, start of second ramp | second pulse | q after   |
|--------|-------------|-------|------------------------------|-------------|---------------------------------|--------------|-----------|
| tt     |  27 °C      | 0.3 V | 0.061 V                      | 11.04 µs    | 0.558 V                         | none         | 1.20 V    |
| tt     |  27 °C      | 0.2 V | 0.061 V                      | 11.04 µs    | 0.482 V                         | none         | 1.20 V    |
| tt     |  27 °C      | 0.1 V | 0.061 V                      | 11.04 µs    | 0.388 V                         | 1.15 µs      | 1.20 V    |
| tt     |  27 °C      | 0 V   | 0.061 V                      | 11.04 µs    | 0.288 V                         | 4.16 µs      | 0.00 V    |
| ff     |  80 °C      | 0.3 V | 0.110 V                      |  8.83 µs    | 0.494 V                         | none         | 1.20 V    |
| ff     |  80 °C      | 0.2 V | 0.110 V                      |  8.83 µs    | 0.463 V                         | none         | 0.00 V    |
| ff     |  80 °C      | 0.1 V | 0.110 V                      |  8.83 µs    | 0.415 V                         | none         | 0.00 V    |
| ff     |  80 °C      | 0 V   | 0.110 V                      |  8.83 µs    | 0.339 V                         | 2.61 µs      | 0.00 V    |
| ss     | -20 °C      | 0.3 V | 0.041 V                      | 12.51 µs    | 0.537 V                         | none         | 1.20 V    |
| ss     | -20 °C      | 0.2 V | 0.041 V                      | 12.51 µs    | 0.438 V                         | none         | 1.20 V    |
| ss     | -20 °C      | 0.1 V | 0.041 V                      | 12.51 µs    | 0.338 V                         | 2.83 µs      | 0.00 V    |
| ss     | -20 °C      | 0 V   | 0.041 V                      | 12.51 µs    | 0.238 V                         | 5.85 µs      | 0.00 V    |

The capacitor discharges only through the charging device running in reverse and through its junction to the n-well, and both stop conducting once the capacitor is a few hundred millivolts above VDD.

## 4. Conclusion

The case holds. After a 1 ms dip to 0.2 V the capacitor keeps 0.44 to 0.48 V and no pulse forms on the second ramp. At ff and 80 °C the latch loses its word in the same dip (and at 0.1 V), so TRIM wakes in the latch's preferred state with no read to correct it. Even where the pulse returns, after a dip to 0 V, it is 2.6 to 5.9 µs long against 8.8 to 12.5 µs on the first ramp, and a 0.1 V dip at tt gives a 1.15 µs runt.

The power-on detector must re-arm at every supply at which the hold latch can lose its word, and a re-armed pulse must start a complete read. The failing dip of this probe is 0.2 V and not 0 or 0.3 V, so the fuse testbench repeats the power-up after 1 ms dips to 0, 0.1, 0.2 and 0.3 V. The startup testbench of `vref` does not repeat the power-up after a dip.
