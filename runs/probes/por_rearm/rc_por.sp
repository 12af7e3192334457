RC power-on detector through a supply dip
* ----------------------------------------------------------------
* rc_por.sp
* Capacitor charge and POR pulse after a dip
* ----------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.param vdip=0.2

* supply: first ramp, hold, dip, second ramp
Vdd vdd 0 pwl(0 0 10u 1.2 2.01m 1.2 2.02m {vdip} 3.02m {vdip} 3.03m 1.2 4m 1.2)
Vwrite write 0 pwl(0 0 20u 0 21u 1.2 30u 1.2 31u 0)

* charging device and capacitor
Xcharge vdd 0 hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
Chold hold 0 1p

* output inverter
Xpu por hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xpd por hold 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5

* hold latch, written to q=1 once after the first ramp
Xlatch_p1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xlatch_n1 q qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
Xlatch_p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xlatch_n2 qb q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
Xwrite qb write 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
* Extra load on q makes a latch that lost its state wake with q=0.
Cload q 0 10f

.control
set num_threads=1

* dips to 0.3, 0.2, 0.1 and 0 V
foreach dip 0.3 0.2 0.1 0
  alterparam vdip=$dip
  reset
  tran 0.1u 4m
  echo "dip $dip V"
  meas tran cap_ramp_end find v(hold) at=10u
  meas tran width_first  trig v(por) val=0.6 rise=1 targ v(por) val=0.6 fall=1
  meas tran cap_dip_end  find v(hold) at=3.02m
  * This measure fails when no second pulse forms, and run.sh then reports none.
  meas tran width_second trig v(por) val=0.6 rise=2 targ v(por) val=0.6 fall=2
  meas tran q_final      find v(q) at=4m
  destroy $curplot
end
.endc

.end
