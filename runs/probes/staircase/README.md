# Trim staircase of the kept tt sweeps

`python3 runs/probes/staircase/steps.py` reads the two tt scans that the tests keep: `vref_tt` of a former design and `vref_tt_present`, written by `tests/cases/measure/make_vref_case.py` at commit 5f6d178. VREF at 27 °C is read off each scan between 25 and 30 °C. At commit 07ec4e2 it printed the lines below.

    vref_tt: steps 635.6 uV at code 0 and 465.0 uV at code 63, code of (32) 23 with the mean step and 21 with the measured steps, zero of the least-squares slope at code 21.7, best box code 18
    vref_tt_present: steps 705.3 uV at code 0 and 503.7 uV at code 63, code of (32) 31 with the mean step and 29 with the measured steps, zero of the least-squares slope at code 29.2, best box code 27

The steps shrink by about 30 % across the range, so the mean step puts the code about 2 codes high. With the measured steps the code lies near the zero of the least-squares slope, which the curvature of VREF holds 2 to 4 codes above the code of the least box TC.
