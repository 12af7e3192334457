* startup: power-up of VREF in three cases, code 31
* ----------------------------------------------------------------------------
* startup.sp  power-up of VREF in three cases, code 31
* ----------------------------------------------------------------------------

* Cases: a 10 us ramp and a 10 ms ramp from 0 V, and full VDD from the
* zero-current state, where the PMOS gates of the loop start at VDD and its
* NMOS gates at 0 V. The start-up circuit starts as a power-up leaves it: ST
* and SUK, the gate of its pull-up switch, at 0 V, SUK held there by its
* capacitor. A start with SUK at VDD is a probe outside CI
* (runs/probes/startup_latch). The inverter outputs start at their DC values
* to avoid a step at t = 0 that the first time steps cannot follow.
*
* Much of the time went into time points where Newton failed, each failure
* costing 100 iterations (ngspice's floor of itl4) before the step is cut by
* 8. A truncation-error tolerance 70 times below ngspice's 7 keeps the steps
* smaller during start-up, so fewer time points fail, and the maximum step
* can be 10 us in all three cases with fewer iterations in all. The first
* step of the 10 ms ramp comes from a TSTEP of 100 us. With the first step of
* a 10 us TSTEP, Newton failed thousands of times at ff_hot below 0.1 mV of
* VDD, and that case took 9 min instead of 10 s. Only VREF is saved.
.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=0
.param v0={vdd} icp={vdd} tramp=1u
Vdd vdd 0 PWL(0 {v0} {tramp} {vdd})
ET0 t0 0 vdd 0 {b0}
ET1 t1 0 vdd 0 {b1}
ET2 t2 0 vdd 0 {b2}
ET3 t3 0 vdd 0 {b3}
ET4 t4 0 vdd 0 {b4}
ET5 t5 0 vdd 0 {b5}
X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref
.option trtol=0.1
.ic v(x1.gp)={icp} v(x1.g12)=0 v(x1.g34)=0 v(x1.x)=0 v(vref)=0 v(x1.st)=0 v(x1.suk)=0
.ic v(x1.swg0)={(1-b0)*icp} v(x1.swg1)={(1-b1)*icp} v(x1.swg2)={(1-b2)*icp} v(x1.swg3)={(1-b3)*icp} v(x1.swg4)={(1-b4)*icp} v(x1.swg5)={(1-b5)*icp}

.control
set wr_singlescale
set wr_vecnames
save vref
op
let fast = v(vref)
let slow = v(vref)
let zero = v(vref)
wrdata startup_final.txt fast slow zero
tran 2u 15m 0 10u uic
let vref = v(vref)
wrdata startup_zero.txt vref
alterparam v0 = 0
alterparam icp = 0
alterparam tramp = 10u
reset
tran 2u 15.01m 0 10u
let vref = v(vref)
wrdata startup_fast.txt vref
alterparam tramp = 10m
reset
tran 100u 25m 0 10u
let vref = v(vref)
wrdata startup_slow.txt vref
setplot new
let fast = 10e-6
let slow = 10e-3
let zero = 0
wrdata startup_ramps.txt fast slow zero
.endc
