# ------------------------------------------------------------------------------
# vref_w4.toml  design of the relaid floor plan, 4 um unit and four tiles
# ------------------------------------------------------------------------------

cell = "vref"
origin = "sized by 'wakref size' from designs/vref_spec.toml; MISS: branch current 2.73 nA at tt is under 4.00 nA; widen the unit"

[unit]
model = "sky130_fd_pr__nfet_01v8_lvt"
w = 4.0
l = 8.5

[pmos_unit]
model = "sky130_fd_pr__pfet_01v8_lvt"
w = 0.42
l = 20.0
series = 4

[core.m1]
parallel = 2

[core.m2]
parallel = 16

[core.m3]
series = 20

[core.m4]
series = 33

[core.m1c]
parallel = 1

[core.m2c]
parallel = 2

[load]
fixed = 129
segments = [
    32,
    16,
    8,
    4,
    2,
    1,
]

[mirror]
m1 = 2
m2 = 2
m3 = 2
output = 4

[switch]
model = "sky130_fd_pr__nfet_01v8"
w = 1.0
l = 0.5

[inverter]
nmodel = "sky130_fd_pr__nfet_01v8"
pmodel = "sky130_fd_pr__pfet_01v8"
wn = 1.0
wp = 1.0
l = 1.0

[startup]
sense = "VREF"
pullup_model = "sky130_fd_pr__pfet_01v8_hvt"
pullup_w = 0.6
pullup_l = 20.0
pullup_series = 12
pulldown_model = "sky130_fd_pr__nfet_01v8"
pulldown_w = 1.0
pulldown_l = 1.0
injector_model = "sky130_fd_pr__nfet_01v8_lvt"
injector_w = 0.42
injector_l = 4.0
switch_model = "sky130_fd_pr__pfet_01v8_lvt"
switch_w = 0.6
switch_l = 1.0
pullup_switch_model = "sky130_fd_pr__pfet_01v8_hvt"
pullup_switch_w = 0.6
pullup_switch_l = 1.0
reset_model = "sky130_fd_pr__nfet_01v8"
reset_w = 0.42
reset_l = 1.0
hold_model = "sky130_fd_pr__nfet_01v8"
hold_w = 4.0
hold_l = 20.0
copy_series = 8

[capacitor]
model = "sky130_fd_pr__cap_mim_m3_1"
w = 20.0
l = 20.0
tiles = 4
