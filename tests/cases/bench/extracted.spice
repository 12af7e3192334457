* extracted.spice  part of a Magic extraction of vref, as the dc bench reads it
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
X0 supu2_n1 VREF supu_cut1 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.09 pd=0.9 as=0.27 ps=2.1 w=0.6 l=20
X1 gp st VSS VSS sky130_fd_pr__nfet_01v8 ad=0.189 pd=1.74 as=0.189 ps=1.74 w=0.42 l=1
X2 st VREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.45 pd=2.9 as=0.45 ps=2.9 w=1 l=1
X3 VSS st pcas VSS sky130_fd_pr__nfet_01v8 ad=0.189 pd=1.74 as=0.189 ps=1.74 w=0.42 l=1
X4 d2 g12 x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.45 as=1.8 ps=8.9 w=4 l=8.5
C0 st VSS 1.2f
.ends
