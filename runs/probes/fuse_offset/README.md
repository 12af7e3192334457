# Probe fuse_offset: read margin against latch offset

## 1. Setup

Two diode-connected `sky130_fd_pr__nfet_01v8` of W = 1 µm and L = 0.5 µm each carry 1 µA, and so do two `sky130_fd_pr__pfet_01v8` of the same size. The difference of their gate-source voltages is the threshold mismatch that a differential pair of that size would show as input offset. The deck loads the `tt_mm` section, in which `MC_MM_SWITCH` is 1, and takes 200 samples with seed 7. Each sample is a `reset` and an `op`, because `reset` draws new `AGAUSS` values while a repeated `op` does not. The first samples differ (-3.97, -11.07 and 3.61 mV for the nfet pair), so the draws change.

`misread.py` runs the deck and compares the offsets with the margin of a read at 1 µA per leg, a 5 kΩ reference, a 0.2 kΩ intact link and a 10 kΩ blown link.

## 2. Command

```sh
cd runs/probes/fuse_offset
./misread.py
```

The deck alone runs as `../spice.sh pair_offset.sp`. Both take about 8 s of CPU.

## 3. Result

The margins are (R_ref - R_intact) I = 4.80 mV for an intact link and (R_blown - R_ref) I = 5.00 mV for a blown one, so the latch sees 4.80 mV at worst. The offsets of 200 samples are given in the following table.

| pair        | mean     | sigma    | margin / sigma | misread per bit | words with a wrong bit | sampled misreads | six sigma |
|-------------|----------|----------|----------------|-----------------|------------------------|------------------|-----------|
| nfet 1/0.5  | -0.09 mV |  9.62 mV | 0.50           | 0.305           | 0.888                  | 117 of 400       | 57.7 mV   |
| pfet 1/0.5  |  0.27 mV | 10.99 mV | 0.44           | 0.328           | 0.908                  | 129 of 400       | 65.9 mV   |

The sampled misreads count the 200 offsets once against an intact link and once against a blown link. The kit's mismatch term gives 7.15 mV per nfet and 8.28 mV per pfet at this size, which is 10.1 and 11.7 mV for a pair, within the 5 % sampling error of 200 samples.

## 4. Conclusion

The case holds and is slightly worse than stated. The 7 mV figure is the sigma of one device, and the pair is about 10 mV, so about three bits in ten read wrong and nine words in ten hold a wrong bit. Corner runs without mismatch cannot show this. The read margin must be at least six sigma of the simulated latch offset, which is about 58 mV for a 1/0.5 µm nfet pair. At a 4.8 kΩ resistance difference that asks for 12 µA per leg, so a larger input pair or a larger resistance difference is needed as well. The whole latch adds the offset of its loads to that of the pair, so the rule uses the simulated offset of the latch rather than this pair.
