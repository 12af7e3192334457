# ------------------------------------------------------------------------------
# fit_nokit.toml  fit settings naming a kit that is not installed
# ------------------------------------------------------------------------------

kit     = "nokit"
library = "libs.tech/combined/sky130.lib.spice"
design  = "../../designs/vref.toml"
corners = ["tt", "ss", "ff", "sf", "fs"]
temps   = [-20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80]
workers = 2

# inversion levels of the n fit and of the full-curve fit, and the sigma level
n_window    = [5.0, 50.0]
sigma_level = 1.0
window      = [0.01, 20.0]

# transfer sweep in saturation, magnitudes, V
[sweep]
vds   = 1.0
start = 0.0
stop  = 1.2
step  = 0.005

# the unit geometry comes from the named table of the design file
[[device]]
name     = "nfet_01v8_lvt"
model    = "sky130_fd_pr__nfet_01v8_lvt"
polarity = "n"
unit     = "unit"

[[device]]
name     = "pfet_01v8_lvt"
model    = "sky130_fd_pr__pfet_01v8_lvt"
polarity = "p"
unit     = "pmos_unit"
