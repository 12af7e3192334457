# ------------------------------------------------------------------------------
# vref_narrow_unit.toml  unit narrower than any nfet_01v8_lvt model
# ------------------------------------------------------------------------------

cell   = "vref"
origin = "hand-sized from the ratios of Table II of the paper"

# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------

# M_U, the NMOS unit of the core and the load; L stays inside the 8 to 20 um bin
[unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w     = 0.30
l     = 8.5

# PMOS mirror unit
[pmos_unit]
model  = "sky130_fd_pr__pfet_01v8_lvt"
w      = 2.0
l      = 8.0
series = 4

# ------------------------------------------------------------------------------
# Current source, unit counts
# ------------------------------------------------------------------------------

[core]
m1  = {parallel = 2}
m2  = {parallel = 16}
m3  = {series = 20}
m4  = {series = 22}
m1c = {parallel = 1}
m2c = {parallel = 2}

# PMOS stacks per branch: M1, M2 (diode), M3 and the output (a = 2)
[mirror]
m1     = 2
m2     = 2
m3     = 2
output = 4

# ------------------------------------------------------------------------------
# Load M_V
# ------------------------------------------------------------------------------

# segments from the MSB down, placed at the source end of the chain
[load]
fixed    = 50
segments = [32, 16, 8, 4, 2, 1]

[switch]
model = "sky130_fd_pr__nfet_01v8"
w     = 1.0
l     = 0.5

[inverter]
nmodel = "sky130_fd_pr__nfet_01v8"
pmodel = "sky130_fd_pr__pfet_01v8"
wn     = 1.0
wp     = 1.0
l      = 1.0

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# The pull-up is a long hvt stack gated by VREF, fed through a switch that a
# copy of the mirror turns off once the loop runs.
[startup]
sense           = "VREF"
pullup_model    = "sky130_fd_pr__pfet_01v8_hvt"
pullup_w        = 0.6
pullup_l        = 20.0
pullup_series   = 14
pulldown_model  = "sky130_fd_pr__nfet_01v8"
pulldown_w      = 1.0
pulldown_l      = 1.0
injector_model  = "sky130_fd_pr__nfet_01v8"
injector_w      = 0.42
injector_l      = 1.0
switch_model    = "sky130_fd_pr__pfet_01v8_hvt"
switch_w        = 0.6
switch_l        = 1.0
pullup_switch_model = "sky130_fd_pr__pfet_01v8_hvt"
pullup_switch_w = 0.6
pullup_switch_l = 1.0
reset_model     = "sky130_fd_pr__nfet_01v8"
reset_w         = 0.42
reset_l         = 1.0
hold_model      = "sky130_fd_pr__nfet_01v8"
hold_w          = 4.0
hold_l          = 20.0
copy_series     = 8

# ------------------------------------------------------------------------------
# Output capacitor
# ------------------------------------------------------------------------------

# first value before the noise study, tiles of cap_mim_m3_1
[capacitor]
model = "sky130_fd_pr__cap_mim_m3_1"
w     = 20.0
l     = 20.0
tiles = 4
