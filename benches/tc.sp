* tc: trimmed temperature coefficient
* ----------------------------------------------------------------------------
* tc.sp  trimmed temperature coefficient
* ----------------------------------------------------------------------------

* Codes 0 and 63 are swept from -20 to 80 C in 5 C steps. The code of
* equation (32) is found from the crossing of their least-squares lines and
* the steps of the trim at 27 C, and swept the same way. wakref.measure
* recomputes the code from the files and stops when it differs from the one
* swept here. The scan of every code is
* the bench tcscan, which runs without the mismatch samples.
* TRIM follows VDD through the controlled sources, as it would from fuse_read.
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

* V-hat-0 where the least-squares lines of codes 0 and 63 cross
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

* equation (32) with the steps measured at 27 C, as in Fig. 11 of the paper.
* Each bit from the top is kept while VREF stays at or below V-hat-0, then
* the nearer of that code and the next is taken. The staircase is not
* linear in code, so the mean step of codes 0 and 63 would misplace it.
let tried = vector(8)*0
let ambient = vector(8)*0
let code = 0
let bit = 32
let index = 0
while index < 8
  let trial = code + bit
  if index = 6
    let trial = code
  end
  if index = 7
    let trial = code + 1 - floor(code/63)
  end
  let bit0 = floor(trial/1) - 2*floor(trial/2)
  alter ET0 gain = $&bit0
  let bit1 = floor(trial/2) - 2*floor(trial/4)
  alter ET1 gain = $&bit1
  let bit2 = floor(trial/4) - 2*floor(trial/8)
  alter ET2 gain = $&bit2
  let bit3 = floor(trial/8) - 2*floor(trial/16)
  alter ET3 gain = $&bit3
  let bit4 = floor(trial/16) - 2*floor(trial/32)
  alter ET4 gain = $&bit4
  let bit5 = floor(trial/32) - 2*floor(trial/64)
  alter ET5 gain = $&bit5
  dc temp 27 27 1
  let room = v(vref)
  set point = $curplot
  setplot const
  let tried[index] = trial
  let ambient[index] = {$point}.room
  if index < 6
    if ambient[index] <= vhat
      let code = trial
    end
    let bit = bit/2
  end
  let index = index + 1
end
if abs(ambient[7] - vhat) < abs(ambient[6] - vhat)
  let code = tried[7]
end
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
setplot new
let search_step = vector(8)
let trial_code = const.tried
let vref_27 = const.ambient
wrdata tc_steps.txt trial_code vref_27
setplot const
dc temp -20 80 5
let vref = v(vref)
wrdata tc_trim.txt vref
setplot new
let trim_code = code
wrdata tc_code.txt trim_code

.endc
