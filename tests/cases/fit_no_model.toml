# ------------------------------------------------------------------------------
# fit_no_model.toml  fit of a unit width that has no model
# ------------------------------------------------------------------------------

kit     = "sky130A"
library = "libs.tech/combined/sky130.lib.spice"
design  = "vref_narrow_unit.toml"
corners = ["tt"]
temps   = [27]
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

