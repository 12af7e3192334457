* extracted_one_injector.spice  extraction with one start-up injector missing
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
X1 gp st VSS VSS sky130_fd_pr__nfet_01v8 ad=0.189 pd=1.74 as=0.189 ps=1.74 w=0.42 l=1
X2 st VREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.45 pd=2.9 as=0.45 ps=2.9 w=1 l=1
.ends
