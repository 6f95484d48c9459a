* dac_matrix in the extracted form, cut to the NS nets of the three-cell case
* Written for the rows bench tests: one unit stack per site, and wiring
* capacitors to VB, VSS and the neighbouring line.
.subckt dac_matrix NS_0_0 NS_0_1 NS_U0 VB VSS
X0 NS_0_0 VB n00 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X1 n00 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X2 NS_0_1 VB n01 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X3 n01 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X4 NS_U0 VB nu0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X5 nu0 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
C0 NS_0_0 VB 19.5e-15
C1 NS_0_0 VSS 6e-15
C2 NS_0_0 NS_0_1 0.1e-15
C3 NS_0_1 VB 18e-15
C4 NS_U0 VB 12e-15
C5 VB VSS 40e-15
.ends dac_matrix
