* diode_lvt: temperature sweep and output noise of a diode-connected lvt nfet
* ----------------------------------------------------------------------------
* diode_lvt.sp  real wrdata files for the reader tests
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

I1 0 d dc 10n ac 1
X1 d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5

.control
set wr_singlescale
set wr_vecnames
dc temp -20 80 5
wrdata diode_lvt_tc.txt v(d)
noise v(d) I1 dec 2 1 1e5
setplot noise1
wrdata diode_lvt_noise.txt onoise_spectrum
.endc
.end
