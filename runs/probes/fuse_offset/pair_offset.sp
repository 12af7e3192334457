Threshold mismatch of 1/0.5 um latch input pairs at tt
* ----------------------------------------------------------------
* pair_offset.sp
* Monte Carlo VGS difference of nfet and pfet pairs
* ----------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param idrain=1u

* supply
Vdd vdd 0 1.5

* nfet pair, diode connected
In1 0 gate_n1 {idrain}
In2 0 gate_n2 {idrain}
Xn1 gate_n1 gate_n1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5
Xn2 gate_n2 gate_n2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5

* pfet pair, diode connected
Ip1 gate_p1 0 {idrain}
Ip2 gate_p2 0 {idrain}
Xp1 gate_p1 gate_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
Xp2 gate_p2 gate_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5

.control
set num_threads=1
set rndseed=7
* The variable alone does not reseed a loaded circuit, so setseed is
* called too. The draw made while loading is unseeded and is discarded.
setseed 7

let samples = 200
set store = $curplot
let offset_n = vector(samples)*0
let offset_p = vector(samples)*0

* one op per sample, reset redraws AGAUSS
let k = 0
while k < samples
  reset
  op
  let dvn = v(gate_n1) - v(gate_n2)
  let dvp = v(gate_p2) - v(gate_p1)
  set sample = $curplot
  setplot $store
  let offset_n[k] = {$sample}.dvn
  let offset_p[k] = {$sample}.dvp
  destroy $sample
  let k = k + 1
end

* statistics
let mean_n = mean(offset_n)
let mean_p = mean(offset_p)
let sigma_n = sqrt(mean((offset_n - mean_n)^2) * samples / (samples - 1))
let sigma_p = sqrt(mean((offset_p - mean_p)^2) * samples / (samples - 1))
let mean_n_mv = 1e3 * mean_n
let mean_p_mv = 1e3 * mean_p
let sigma_n_mv = 1e3 * sigma_n
let sigma_p_mv = 1e3 * sigma_p
echo "samples     $&samples"
echo "mean_n_mv   $&mean_n_mv"
echo "sigma_n_mv  $&sigma_n_mv"
echo "mean_p_mv   $&mean_p_mv"
echo "sigma_p_mv  $&sigma_p_mv"
set width=120
print offset_n offset_p
.endc

.end
