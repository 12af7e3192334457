Operating point of vref at codes 0 and 63
* ------------------------------------------------------------------------------
* op.sp  vref at tt, 27 C, codes 0 and 63
* ------------------------------------------------------------------------------
* first_cut.py fills in $PDK_ROOT and $REPO_ROOT before the run.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $REPO_ROOT/netlist/vref.spice
.temp 27

Vsupply vdd  0 1.5
Vtrim   trim 0 0
X1 vdd 0 vref trim trim trim trim trim trim vref

.control
set num_threads=1

* all TRIM bits low, then all high
foreach level 0 1.5
  alter vtrim dc=$level
  op
  let iv  = @m.x1.xmv1_1.msky130_fd_pr__nfet_01v8_lvt[id]
  let i1  = @m.x1.xm1_1_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.x1.xm1_2_1.msky130_fd_pr__nfet_01v8_lvt[id]
  let idd = -i(vsupply)
  echo "trim $level vref $&v(vref) iv $&iv i1 $&i1 idd $&idd x $&v(x1.x)"
end
.endc

.end
