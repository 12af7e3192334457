* psrr: supply rejection at 1 kHz, code 31
* ----------------------------------------------------------------------------
* psrr.sp  supply rejection at 1 kHz, code 31
* ----------------------------------------------------------------------------

.param b0=1 b1=1 b2=1 b3=1 b4=1 b5=0
Vdd vdd 0 {vdd} AC 1
ET0 t0 0 vdd 0 {b0}
ET1 t1 0 vdd 0 {b1}
ET2 t2 0 vdd 0 {b2}
ET3 t3 0 vdd 0 {b3}
ET4 t4 0 vdd 0 {b4}
ET5 t5 0 vdd 0 {b5}
X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref

.control
ac lin 1 1k 1k
let psrr_db = -20*log10(mag(v(vref)))
print psrr_db
.endc
