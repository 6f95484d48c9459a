* cell_stacked.spice  hand-written flat current cell with stacked units
* Four units of two devices in series, in the extracted form.  X0 and X6 are
* listed ahead of their source-side devices, X4 and X12 after them.  X3, X4
* and X6 have source and drain swapped.
.subckt dac_cell IOUTP IOUTN D CLK VB VCAS DVDD VSS
X0 ns VB xsite_MU0_N1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.71 pd=5.21 as=1.43 ps=10.42 w=4.92 l=10.58
X1 xsite_MU0_N1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.71 pd=5.21 as=1.43 ps=10.42 w=4.92 l=10.58
X2 xswitch_tail VCAS ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X3 VSS VB xsite_MU1_N1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.43 pd=10.42 as=0.71 ps=5.21 w=4.92 l=10.58
X4 xsite_MU1_N1 VB ns VSS sky130_fd_pr__nfet_01v8_lvt ad=1.43 pd=10.42 as=0.71 ps=5.21 w=4.92 l=10.58
X5 ns VCAS xswitch_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X6 xsite_MU2_N1 VB ns VSS sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58
X7 xsite_MU2_N1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.92
+ l=10.58
X8 IOUTP xswitch_gp xswitch_tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15
X9 xsite_MU3_N1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58
X10 xswitch_tail xswitch_gn IOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15
X11 xswitch_gp xswitch_gn xswitch_mp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 ns VB xsite_MU3_N1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.92 l=10.58
Cw0 ns VSS 6.2e-14
Cw1 xswitch_tail xswitch_gp 4.9e-16
Cw2 xsite_MU0_N1 VSS 3.1e-15
.ends
