# ------------------------------------------------------------------------------
# vref_garbled.toml  design file cut off inside a list
# ------------------------------------------------------------------------------

cell   = "vref"
origin = "hand-sized from the ratios of Table II of the paper"

# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------

# M_U, the NMOS unit of the core and the load; L stays inside the 8 to 20 um bin
[unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w     = 2.0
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
segments = [32, 16,
