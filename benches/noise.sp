* noise: output noise at the trimmed code
* ----------------------------------------------------------------------------
* noise.sp  output noise at the trimmed code
* ----------------------------------------------------------------------------

* The code of equation (32) is found as in the tc bench, from the crossing of
* the least-squares lines of codes 0 and 63, and the noise is run at that code.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
Vdd vdd 0 {vdd} AC 1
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

* codes 0 and 63
dc temp -20 80 5
let v0 = v(vref)
set low = $curplot
let vref = v(vref)
wrdata tc_0.txt vref
alter ET0 gain = 1
alter ET1 gain = 1
alter ET2 gain = 1
alter ET3 gain = 1
alter ET4 gain = 1
alter ET5 gain = 1
dc temp -20 80 5
let v63 = v(vref)
set high = $curplot
let vref = v(vref)
wrdata tc_63.txt vref

* equation (32), V-hat-0 where the two lines cross, VREF at 27 C between 25 and 30 C
setplot const
let v0 = {$low}.v0
let v63 = {$high}.v63
let kelvin = vector(21)*5 - 20
let slope0 = (mean(kelvin*v0) - mean(kelvin)*mean(v0))/(mean(kelvin*kelvin) - mean(kelvin)*mean(kelvin))
let offset0 = mean(v0) - slope0*mean(kelvin)
let slope63 = (mean(kelvin*v63) - mean(kelvin)*mean(v63))/(mean(kelvin*kelvin) - mean(kelvin)*mean(kelvin))
let offset63 = mean(v63) - slope63*mean(kelvin)
let cross = (offset63 - offset0)/(slope0 - slope63)
let vhat = offset0 + slope0*cross
let vmin = v0[9] + 0.4*(v0[10] - v0[9])
let vmax = v63[9] + 0.4*(v63[10] - v63[9])
let raw = floor((vhat - vmin)/((vmax - vmin)/63) + 0.5)
let low = (raw + abs(raw))/2
let code = 63 - ((63 - low) + abs(63 - low))/2
let bit0 = floor(code/1) - 2*floor(code/2)
alter ET0 gain = $&bit0
let bit1 = floor(code/2) - 2*floor(code/4)
alter ET1 gain = $&bit1
let bit2 = floor(code/4) - 2*floor(code/8)
alter ET2 gain = $&bit2
let bit3 = floor(code/8) - 2*floor(code/16)
alter ET3 gain = $&bit3
let bit4 = floor(code/16) - 2*floor(code/32)
alter ET4 gain = $&bit4
let bit5 = floor(code/32) - 2*floor(code/64)
alter ET5 gain = $&bit5
noise v(vref) Vdd dec 10 1 100k
setplot previous
wrdata noise_trim.txt onoise_spectrum
setplot new
let trim_code = code
wrdata tc_code.txt trim_code
.endc
