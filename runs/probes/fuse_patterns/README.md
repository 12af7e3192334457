# Probe fuse_patterns: wiring errors that the fuse patterns catch

## 1. Setup

A wiring is a map from each TRIM bit to the fuse it reads, and the correct wiring reads its own fuse. `wiring.py` enumerates three classes of wrong wiring: every permutation of the six bit positions, every case of one fuse copied onto one or more other bits with the rest correct, and every map in which some fuse drives more than one bit. A wiring is caught when some pattern reads back as a different word. Patterns are written with TRIM5 first.

## 2. Command

```sh
cd runs/probes/fuse_patterns
./wiring.py
```

## 3. Result

The following table gives the count of each class and the wirings that the patterns miss.

| wiring error                    | count  | missed by 000000, 111111, 101010, 010101 | missed with 001100 and 110000 added |
|---------------------------------|--------|------------------------------------------|-------------------------------------|
| permutations of the bits        |    719 |  35                                      | 0                                   |
| one fuse copied to other bits   |    186 |  18                                      | 0                                   |
| any map with a shared fuse      | 45,936 | 693                                      | 0                                   |

For example, TRIM0 and TRIM2 swapped read 101010 back as 101010, and 001100 as 001001.

## 4. Conclusion

The case holds. The constant patterns catch no wiring error, and 101010 and 010101 only catch a bit that reads a fuse of the other parity, so every permutation or copy within the even bits or within the odd bits passes (35 permutations, 18 single copies). With 001100 and 110000 added, every fuse position has its own column of values across the six patterns, so no wrong wiring passes. The fuse testbench reads all six patterns.
