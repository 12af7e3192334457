#!/usr/bin/env python3
# ----------------------------------------------------------------
# trim_range.py
# VREF trim range and re-settling after a late word
# ----------------------------------------------------------------
import math

BOLTZMANN_OVER_Q = 8.617333e-5
T_REFERENCE = 300.15
CODES = 63

# i_F ranges: sky130 estimate and the 0.35 um design of the paper
RANGES = {"sky130, i_F 18 to 25": (18.0, 25.0), "paper, i_F 37 to 59": (37.0, 59.0)}
SLOPE_FACTORS = (1.2, 1.3, 1.4)

# VREF node for the settling estimate
C_NODE = 30e-12
I_OUTPUT = 16e-9
POLE_HZ = 1e3
WINDOW = 1e-3


def acm_f(i_f):
    root = math.sqrt(1.0 + i_f)
    return root - 2.0 + math.log(root - 1.0)


def trim_span(i_min, i_max, n, temperature):
    # equation (9): VREF = V0 + (T/T_R)(n U_TR F(i_F) + k_VT)
    u_t = BOLTZMANN_OVER_Q * temperature
    return n * u_t * (acm_f(i_max) - acm_f(i_min))


def main():
    print(f"{'i_F range':24s} {'n':>4s} {'span 27 C mV':>13s} {'span 80 C mV':>13s}"
          f" {'slope change uV/K':>18s} {'LSB mV':>7s}")
    for name, (i_min, i_max) in RANGES.items():
        for n in SLOPE_FACTORS:
            span_27 = trim_span(i_min, i_max, n, T_REFERENCE) * 1e3
            span_80 = trim_span(i_min, i_max, n, 353.15) * 1e3
            slope = span_27 / T_REFERENCE * 1e3
            print(f"{name:24s} {n:4.1f} {span_27:13.1f} {span_80:13.1f} {slope:18.0f} {span_27 / CODES:7.2f}")

    span = trim_span(*RANGES["sky130, i_F 18 to 25"], 1.3, T_REFERENCE)
    slew = C_NODE * span / I_OUTPUT
    tau = 1.0 / (2.0 * math.pi * POLE_HZ)
    linear = tau * math.log(span / WINDOW)
    print(f"full-range word change: slew {slew * 1e6:.0f} us, then {linear * 1e3:.2f} ms into 1 mV")


if __name__ == "__main__":
    main()
