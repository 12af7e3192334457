* ------------------------------------------------------------------------------
* pair.spice  NMOS and PMOS diodes for the threshold shift test
* ------------------------------------------------------------------------------

.subckt vref VDD VSS VREF
I0 VDD VREF 20n
I1 PD VSS 1n
X0 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5
X1 PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends vref
