# ------------------------------------------------------------------------------
# vref_spec_garbled.toml  sizing inputs cut off inside a table
# ------------------------------------------------------------------------------

fits        = "../../runs/fit"
device      = "nfet_01v8_lvt"
corners     = ["tt", "ss", "ff", "sf", "fs"]
temp_min    = -20
temp_max    = 80
bits        = 6
alpha_t_max = 6.0e-6     # V/K
a           = 2.0

core     = {m1 = 2, m2 = 16, ratio3 =
