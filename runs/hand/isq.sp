I_SQ of the nfet_01v8_lvt unit by gm/ID
* ------------------------------------------------------------------------------
* isq.sp  gate sweep of one M_U unit
* ------------------------------------------------------------------------------
* $PDK_ROOT is replaced by first_cut.py before the run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vdrain drain 0 1.0
Vgate  gate  0 0
Xunit  drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=8.5 ad=0.9 as=0.9 pd=2.9 ps=2.9

.control
set num_threads=1
dc vgate 0 1.2 2m
wrdata gate_sweep.dat -i(vdrain)
.endc

.end
