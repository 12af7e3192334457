# ------------------------------------------------------------------------------
# vref_spec_missing_key.toml  sizing inputs without alpha_t_max
# ------------------------------------------------------------------------------

fits     = "../../runs/fit"
device   = "nfet_01v8_lvt"
corners  = ["tt", "ss", "ff", "sf", "fs"]
temp_min = -20
temp_max = 80
bits     = 6
a        = 2.0

core     = {m1 = 2, m2 = 16, ratio3 = 40.0}
mismatch = {samples = 20, seed = 11, sigmas = 3.0}
leakage  = {shift_max = 0.3e-3}    # V

[unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w     = 2.0
l     = 8.5

[pmos_unit]
model  = "sky130_fd_pr__pfet_01v8_lvt"
w      = 2.0
l      = 8.0
series = 4
