* extracted_no_injector.spice  extraction with the start-up injectors missing
* Written for the tests in the form of the extracted netlist: numbered
* instances, labelled nets in lower case, unlabelled stack nets with made-up
* names, drain and source in either order.
.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
X0 supu2_n1 VREF supu_cut1 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.09 pd=0.9 as=0.27 ps=2.1 w=0.6 l=20
X2 st VREF VSS VSS sky130_fd_pr__nfet_01v8 ad=0.45 pd=2.9 as=0.45 ps=2.9 w=1 l=1
X3 VSS st suk VSS sky130_fd_pr__nfet_01v8 ad=0.189 pd=1.74 as=0.189 ps=1.74 w=0.42 l=1
X4 VSS suk VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=20
X5 sus suk VDD VDD sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.1 as=0.27 ps=2.1 w=0.6 l=1
X6 sus VREF supu1_n1 VDD sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.1 as=0.09 ps=0.9 w=0.6 l=20
X7 supu2_n5 VREF st VDD sky130_fd_pr__pfet_01v8_hvt ad=0.09 pd=0.9 as=0.27 ps=2.1 w=0.6 l=20
X8 VDD gp a_1210_4402# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X9 a_1210_4402# gp a_1210_6502# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X10 a_1210_8602# gp a_1210_6502# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X11 a_1210_8602# gp a_1210_10702# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X12 a_1210_10702# gp a_1210_12802# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X13 a_1210_12802# gp suq_cut1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.189 ps=1.74 w=0.42 l=20
X14 suq_cut1 gp a_2630_4402# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X15 suk gp a_2630_4402# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X16 g12 g12 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.45 as=1.8 ps=8.9 w=4 l=8.5
X17 d2 g12 x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.45 as=1.8 ps=8.9 w=4 l=8.5
X18 x g12 d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=8.9 as=0.9 ps=4.45 w=4 l=8.5
X19 gp gc d2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.45 as=1.8 ps=8.9 w=4 l=8.5
X20 VDD gp a_n410_2102# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X21 a_n410_2102# gp a_n410_4202# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X22 a_n410_6302# gp a_n410_4202# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X23 a_n410_6302# gp gc VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.189 ps=1.74 w=0.42 l=20
X24 gp gp a_290_6302# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X25 a_290_2102# gp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.189 ps=1.74 w=0.42 l=20
X26 a_290_2102# gp a_290_4202# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X27 a_290_4202# gp a_290_6302# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X28 VDD gp a_990_2102# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X29 a_990_2102# gp a_990_4202# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X30 a_990_4202# gp a_990_6302# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X31 g34 gp a_990_6302# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X32 a_1690_6302# gp VREF VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.189 ps=1.74 w=0.42 l=20
X33 VDD gp a_1690_2102# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X34 a_1690_2102# gp a_1690_4202# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X35 a_1690_4202# gp a_1690_6302# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X36 VDD gp a_2390_2102# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.189 pd=1.74 as=0.063 ps=0.72 w=0.42 l=20
X37 a_2390_2102# gp a_2390_4202# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X38 a_2390_4202# gp a_2390_6302# VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=20
X39 a_2390_6302# gp VREF VDD sky130_fd_pr__pfet_01v8_lvt ad=0.063 pd=0.72 as=0.189 ps=1.74 w=0.42 l=20
X40 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=8.9 as=0 ps=0 w=4 l=8.5
X50 VDD suk sui VDD sky130_fd_pr__pfet_01v8_lvt ad=0.27 pd=2.1 as=0.27 ps=2.1 w=0.6 l=1
X51 gc gc g12 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=8.5
C0 st VSS 1.2f
C1 a_1690_4202# VDD 0.3f
.ends
