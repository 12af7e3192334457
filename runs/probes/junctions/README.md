# Junction perimeters of the netlist against the extraction

The trimmed TC of `vref` at tt on the schematic was a third of that on the extracted netlist, on the same design and the same tc bench. VREF agreed to a few microvolts at -20 and 27 °C and was 0.9 mV higher on the extraction at 80 °C, so a leakage that grows with temperature was missing from the schematic.

## 1. Cause

The netlist writer gave each junction of a stack the perimeter of its diffusion without the gate edges, 0.3 µm for the gap between two 4.5 µm gates. Magic extracts the whole perimeter shared between the two gates, 4.8 µm, and the kit's models (`permod = 1`) expect the gate edges in the perimeter and subtract the width from it. The schematic therefore had no sidewall leakage on the gaps of the load chain. Since commit d64fb1b the writer gives the whole perimeter, as Magic does, and `tests/test_views.py` holds the netlist to the extracted junctions of two load units.

## 2. Runs

The tc bench at tt without mismatch samples gave the figures below. Each run is `signoff sim signoff/wakref.toml tc --corner tt --samples 0`, with `--schematic` where the netlist is the schematic.

| netlist | commit | tc_ppm | trim_code | vhat0_mv |
|---|---|---|---|---|
| schematic, perimeters without the gate edges | 0ae27ef | 6.896 | 31 | 551.44 |
| schematic, perimeters with the gate edges | 57bac0c | 19.721 | 29 | 550.22 |
| extraction | 57bac0c | 19.721 | 29 | 550.22 |

The run at commit 0ae27ef also ran the 40 mismatch samples of the bench. Its nominal line is the one given.

## 3. Load leakage

`python3 runs/probes/junctions/leakage.py` runs the leakage check of `wakref size` on the committed design at the output current of its sizing report. At commit 57bac0c it printed the line below. The sizing of commit 7bce6b1, with the former perimeters, reported 67 µV and 34.35 pA for the same check.

    code 31, 10.815 nA at ff and 80 C: VREF moves by 0.473 mV, substrate current 113.4 pA

The sizing limits this shift to 0.3 mV. `wakref size` at commit d64fb1b stopped on it after its third design (0.461 mV), so the committed design is still the one sized at commit 7bce6b1. The miss is listed as `miss:sizing:load_leakage`.

## 4. Parts of the leakage

`python3 runs/probes/junctions/parts.py` runs the same check with the junctions and the off switches of the load taken in one at a time, against the load with neither. At commit deaee5e it printed the lines below, and the same lines at commit 07ec4e2, where the script takes its load from the leakage check of the sizing. The junctions carry nearly all of the shift, and their gate edges most of it. The gate edges grow with the width of the unit, as the current does, so a wider unit leaves the shift about where it is.

    junctions and off switches: VREF moves by 0.473 mV, substrate current 113.4 pA
    junctions alone: VREF moves by 0.471 mV, substrate current 112.8 pA
    off switches alone: VREF moves by 0.001 mV, substrate current 19.7 pA
    junctions without the gate edges, off switches: VREF moves by 0.067 mV, substrate current 34.3 pA
