* ------------------------------------------------------------------------------
* schematic.spice  small schematic for the gradient matching tests
* ------------------------------------------------------------------------------

.subckt vref VDD VSS VREF TRIM0
XM1_1 G12 G12 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5 ad=1.8 as=1.8 pd=4.9 ps=4.9
XM2_1_1 X G12 D2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5 ad=1.8 as=0.9 pd=4.9 ps=0.45
XM2_1_2 D2 G12 X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5 ad=0.9 as=1.8 pd=0.45 ps=4.9
XMV1_1 VREF VREF MV1_N1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5 ad=1.8 as=0.6 pd=4.9 ps=0.3
XMV1_2 MV1_N1 VREF X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8.5 ad=0.6 as=1.8 pd=0.3 ps=4.9
XMP1_1 VDD GP MP1_N1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.189 as=0.063 pd=1.32 ps=0.3
XMP1_2 MP1_N1 GP G12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.063 as=0.189 pd=0.3 ps=1.32
XINVP0_1 SWG0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.45 as=0.45 pd=1.9 ps=1.9
XSUC_1 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.8 as=1.8 pd=4.9 ps=4.9
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vref
