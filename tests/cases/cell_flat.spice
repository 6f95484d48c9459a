* cell_flat.spice  hand-written flat current cell in the extracted form
* Four source units, two of them with source and drain swapped, a two-finger
* cascode, a switch pair and one driver device; capacitors between nets.
.subckt dac_cell IOUTP IOUTN D CLK VB VCAS DVDD VSS
X0 ns VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.59 as=1.25 ps=9.18 w=4.3 l=20
X1 VSS VB ns VSS sky130_fd_pr__nfet_01v8_lvt ad=1.25 pd=9.18 as=0.62 ps=4.59 w=4.3 l=20
X2 xswitch_tail VCAS ns VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X3 ns VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.3 l=20
X4 VSS VB ns VSS sky130_fd_pr__nfet_01v8_lvt w=4.3
+ l=20
X5 ns VCAS xswitch_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X6 IOUTP xswitch_gp xswitch_tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15
X7 xswitch_tail xswitch_gn IOUTN VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15
X8 xswitch_gp xswitch_gn xswitch_mp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 ns VSS 6.2e-14
Cw1 xswitch_tail xswitch_gp 4.9e-16
.ends
