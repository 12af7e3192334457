* tcscan: every trim code swept over temperature
* ----------------------------------------------------------------------------
* tcscan.sp  every trim code swept over temperature
* ----------------------------------------------------------------------------

* The best code and its box TC are printed for information beside the
* trimmed TC of the tc bench.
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
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let c = $code
  let bit0 = floor(c/1) - 2*floor(c/2)
  alter ET0 gain = $&bit0
  let bit1 = floor(c/2) - 2*floor(c/4)
  alter ET1 gain = $&bit1
  let bit2 = floor(c/4) - 2*floor(c/8)
  alter ET2 gain = $&bit2
  let bit3 = floor(c/8) - 2*floor(c/16)
  alter ET3 gain = $&bit3
  let bit4 = floor(c/16) - 2*floor(c/32)
  alter ET4 gain = $&bit4
  let bit5 = floor(c/32) - 2*floor(c/64)
  alter ET5 gain = $&bit5
  dc temp -20 80 5
  let vref = v(vref)
  wrdata scan_{$code}.txt vref
end
.endc
