* line: supply sweeps at trim codes 0 and 63
* ----------------------------------------------------------------------------
* line.sp  supply sweeps at trim codes 0 and 63
* ----------------------------------------------------------------------------

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
Vdd vdd 0 {vdd}
ET0 t0 0 vdd 0 {b0}
ET1 t1 0 vdd 0 {b1}
ET2 t2 0 vdd 0 {b2}
ET3 t3 0 vdd 0 {b3}
ET4 t4 0 vdd 0 {b4}
ET5 t5 0 vdd 0 {b5}
X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref

.control
set wr_singlescale
set wr_vecnames
save vref
dc Vdd 1.8 0.5 -0.01
let vref = v(vref)
wrdata line_0.txt vref
alter ET0 gain = 1
alter ET1 gain = 1
alter ET2 gain = 1
alter ET3 gain = 1
alter ET4 gain = 1
alter ET5 gain = 1
dc Vdd 1.8 0.5 -0.01
let vref = v(vref)
wrdata line_63.txt vref
.endc
