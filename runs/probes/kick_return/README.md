# Probe kick_return: read current in the shared VSS return

## 1. Setup

The deck holds the supply network of the read-path testbenches. VDD comes through 2 Ω and 2 nH from an ideal 1.5 V source. The VSS pins of `vref` and `fuse_read` are one node, which reaches the bench ground through the shared 1 Ω and then 2 Ω and 2 nH. `vref` is an ideal 0.6 V source on its VSS pin, and VREF is measured against the bench ground. The read current is a pulse of 10 µs with 1 µs edges from VDD into the VSS pins, so the fuse links return to the shared node. The transient runs with `reltol` 1e-6.

The read currents are 72 µA (six intact links at 6 µA and six reference legs at 6 µA), 54 µA (three of each, word 101010) and 36 µA (all links blown at 10 MΩ). Each also runs with the shared resistance at 1 µΩ.

## 2. Command

```sh
cd runs/probes/kick_return
../spice.sh supply_kick.sp
```

The run takes under 1 s of CPU.

## 3. Result

The peak deviation of VREF from its value before the read is given in the following table.

| read current | kick, shared 1 Ω | kick, shared 0 Ω |
|--------------|------------------|------------------|
| 72 µA        | 216.1 µV         | 144.1 µV         |
| 54 µA        | 162.1 µV         | 108.1 µV         |
| 36 µA        | 108.1 µV         |  72.1 µV         |

The kick is the read current times the common VSS resistance (3 Ω, or 2 Ω without the shared part). The 2 nH adds 0.14 µV at 72 µA and 1 µs edges.

## 4. Conclusion

The case holds. The all-intact word gives 216 µV, over the 150 µV row, and the all-blown word gives 108 µV, so the figure depends on the word the bench happens to read. Even with no shared metal the common 2 Ω gives 144 µV at 72 µA. `kick_uv` is the worst of the words 000000, 111111 and 101010, with the links returning to the shared VSS node. The peak read current times the whole common VSS resistance (3 Ω while the shared part is 1 Ω) must stay under 75 µV, which is a peak read current under 25 µA.
