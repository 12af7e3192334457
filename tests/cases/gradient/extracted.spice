* extracted.spice  hand-written extraction of schematic.spice
* Numbered instances, nets in lower case but the ports, swapped drains and
* sources, a dummy on each supply, parasitic capacitors and a continuation line.
.subckt vref VDD VSS VREF TRIM0
X0 mp1_n1 gp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=8.9 as=242.289 ps=1.20554k w=4 l=8.5
X2 d2 g12 x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.45 as=1.8 ps=8.9 w=4 l=8.5
X3 mv1_n1 VREF VREF VSS sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=1.8 ps=8.9 w=4 l=8.5
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0 ps=0 w=0.42 l=20
X5 g12 gp mp1_n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72
+ w=0.42 l=20
X6 x g12 d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=8.9 as=0.9 ps=4.45 w=4 l=8.5
X7 VREF VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X8 VSS g12 g12 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=8.5
X9 x VREF mv1_n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=8.9 as=0.6 ps=4.3 w=4 l=8.5
X10 swg0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.45 pd=2.9 as=0.45 ps=2.9 w=1 l=1
X11 VSS gp VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=20
Cw0 TRIM0 VDD 1.76404e-15
Cw1 gp VSS 2.2e-15
C2 VREF VSS 1.3f
.ends
