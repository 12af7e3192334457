I_SQ of the unit M_U by gm/ID
* ------------------------------------------------------------------------------
* isq.sp  gate sweep of one M_U unit
* ------------------------------------------------------------------------------
* first_cut.py fills in $PDK_ROOT and the unit geometry of designs/vref.toml,
* with contacted taps on both sides as drawn at a strip end.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vdrain drain 0 1.0
Vgate  gate  0 0
Xunit  drain gate 0 0 $UNIT_MODEL w=$UNIT_W l=$UNIT_L ad=$UNIT_AD as=$UNIT_AD pd=$UNIT_PD ps=$UNIT_PD

.control
set num_threads=1
dc vgate 0 1.2 2m
wrdata gate_sweep.dat -i(vdrain)
.endc

.end
