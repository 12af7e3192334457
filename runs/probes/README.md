# Read path probes

Each folder holds a short ngspice or Python probe, with its command, its numbers and its conclusion in its own README. All but `mirror_fs`, `headroom` and `startup_latch` concern requirements of the read path `fuse_read`.

| folder          | question                                                              | key result                                               |
|-----------------|-----------------------------------------------------------------------|----------------------------------------------------------|
| `fuse_offset`   | read margin against the offset of a 1/0.5 µm input pair               | 9.62 mV pair sigma, 4.80 mV margin, 31 % misreads        |
| `por_rearm`     | RC power-on pulse after a 1 ms supply dip                             | 0.46 V kept after 0.2 V at ff, 80 °C, no pulse           |
| `fuse_settle`   | VREF movement from a late fuse read                                   | 38.7 mV trim span at 27 °C on the present design         |
| `fuse_patterns` | wiring errors caught by the fuse patterns                             | 35 permutations missed by four patterns, 0 by six        |
| `kick_return`   | VREF kick from read current in the common VSS return                  | 216 µV at 72 µA, 108 µV at 36 µA                         |
| `mirror_fs`     | headroom of the former cascoded PMOS mirror of `vref` at fs and 80 °C | lvt unit 0.164 V V_SG and 8.0 mV rise, pfet_01v8 0.85 mV |
| `headroom`      | saturation margins of `vref` at 1.2 V, former and reworked design     | reworked: least margin 20.9 mV, M2 at sf and 80 °C       |
| `startup_latch` | start from the dead loop with SUK at VDD instead of 0 V               | settles at 4.80 to 8.81 ms at four corners, two failed   |

Decks name the kit as `@PDK_ROOT@`, so they run through `spice.sh`, which substitutes `$PDK_ROOT` and any further `NAME=VALUE` arguments, runs `ngspice -b` with one thread in a scratch folder and removes it afterwards.
