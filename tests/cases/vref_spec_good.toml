# ------------------------------------------------------------------------------
# vref_spec_good.toml  complete and valid sizing inputs
# ------------------------------------------------------------------------------

fits        = "../../runs/fit"
device      = "nfet_01v8_lvt"
corners     = ["tt", "ss", "ff", "sf", "fs"]
temp_min    = -20
temp_max    = 80
bits        = 6
alpha_t_max = 6.0e-6     # V/K
a           = 2.0

# ------------------------------------------------------------------------------
# Current source and trim range
# ------------------------------------------------------------------------------

core     = {m1 = 2, m2 = 16, ratio3 = 40.0}
mismatch = {samples = 20, seed = 11, sigmas = 3.0}
leakage  = {shift_max = 0.3e-3}    # V

# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------

[unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w     = 2.0
l     = 8.5

[pmos_unit]
model  = "sky130_fd_pr__pfet_01v8_lvt"
w      = 2.0
l      = 8.0
series = 4

[mirror]
m1     = 2
m2     = 2
m3     = 2
output = 4

# The diode M1C on M1 sets the gate GC of the cascode M2C. With one unit
# against two in M2C, the drain of M2 sits n U_T ln 2 above G12, which keeps
# M2 saturated at sf and 80 C and leaves M1 and M2 within about 40 mV of one
# V_DS.
[cascodes]
m1c = {parallel = 1}
m2c = {parallel = 2}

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

# While the loop is dead, the pull-up SUPU (a long hvt stack gated by VREF)
# drives ST high, and ST lets the lvt injectors feed GC, G34 and G12 from
# VDD through the switch SUIS. Once VREF has risen, SUPD pulls ST down and
# SUQ, a copy of the mirror (copy_series stacked units, gate GP), pulls SUK
# to VDD, which turns SUIS and the pull-up's own switch SUSW off, so that no
# pull-up current remains. SURS, gated by ST, holds SUK low while ST is high,
# and the gate capacitor SUC keeps SUK low during a power-up ramp. The
# injectors feed the loop at their sources, because an nfet that pulled GP
# down would leak by GIDL at ff and 80 C, with about 1.5 V between GP and its
# gate. SUSW is an hvt device, because an lvt switch of 0.6/1 um leaked
# 1.5 nA through the pull-up at ff, 80 C and 1.8 V once off.
[startup]
sense           = "VREF"
pullup_model    = "sky130_fd_pr__pfet_01v8_hvt"
pullup_w        = 0.6
pullup_l        = 20.0
pullup_series   = 12
pulldown_model  = "sky130_fd_pr__nfet_01v8"
pulldown_w      = 1.0
pulldown_l      = 1.0
injector_model  = "sky130_fd_pr__nfet_01v8_lvt"
injector_w      = 0.42
injector_l      = 4.0
switch_model    = "sky130_fd_pr__pfet_01v8_lvt"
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

# tiles of cap_mim_m3_1 from the noise study, all over the arrays
[capacitor]
model = "sky130_fd_pr__cap_mim_m3_1"
w     = 20.0
l     = 20.0
tiles = 48
