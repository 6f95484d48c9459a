* array_three.spice  hand-made dac_array of three sites in the extracted form
* Sites 0_0, 0_1 and U0 with their unit stacks and three dummy stacks, a clock
* inverter with one more per column, and four inverters from a D pin to each latch input.
.subckt dac_array D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CLK IOUTP IOUTN VCAS DVDD VSS VB
X0 NS_0_0 VB xm0_0_u0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X1 xm0_0_u0 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X2 NS_0_0 VB xm0_0_u1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X3 xm0_0_u1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X4 NS_0_0 VB xm0_0_u2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X5 xm0_0_u2 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X6 NS_0_0 VB xm0_0_u3 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X7 xm0_0_u3 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X8 NS_0_0 VB xm0_0_u4 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X9 xm0_0_u4 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X10 NS_0_0 VB xm0_0_u5 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X11 xm0_0_u5 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X12 NS_0_0 VB xm0_0_u6 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X13 xm0_0_u6 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X14 NS_0_0 VB xm0_0_u7 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X15 xm0_0_u7 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X16 NS_0_0 VB xm0_0_u8 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X17 xm0_0_u8 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X18 NS_0_0 VB xm0_0_u9 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X19 xm0_0_u9 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X20 NS_0_0 VB xm0_0_u10 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X21 xm0_0_u10 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X22 NS_0_0 VB xm0_0_u11 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X23 xm0_0_u11 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X24 NS_0_0 VB xm0_0_u12 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X25 xm0_0_u12 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X26 NS_0_0 VB xm0_0_u13 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X27 xm0_0_u13 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X28 NS_0_0 VB xm0_0_u14 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X29 xm0_0_u14 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X30 NS_0_0 VB xm0_0_u15 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X31 xm0_0_u15 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
Cw0 NS_0_0 VSS 2.1e-15
Cw1 NS_0_0 xm0_0_u0 4e-16
Cw2 xm0_0_u0 VSS 3e-16
X32 NS_0_1 VB xm0_1_u0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X33 xm0_1_u0 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X34 NS_0_1 VB xm0_1_u1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X35 xm0_1_u1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X36 NS_0_1 VB xm0_1_u2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X37 xm0_1_u2 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X38 NS_0_1 VB xm0_1_u3 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X39 xm0_1_u3 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X40 NS_0_1 VB xm0_1_u4 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X41 xm0_1_u4 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X42 NS_0_1 VB xm0_1_u5 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X43 xm0_1_u5 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X44 NS_0_1 VB xm0_1_u6 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X45 xm0_1_u6 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X46 NS_0_1 VB xm0_1_u7 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X47 xm0_1_u7 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X48 NS_0_1 VB xm0_1_u8 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X49 xm0_1_u8 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X50 NS_0_1 VB xm0_1_u9 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X51 xm0_1_u9 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X52 NS_0_1 VB xm0_1_u10 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X53 xm0_1_u10 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X54 NS_0_1 VB xm0_1_u11 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X55 xm0_1_u11 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X56 NS_0_1 VB xm0_1_u12 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X57 xm0_1_u12 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X58 NS_0_1 VB xm0_1_u13 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X59 xm0_1_u13 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X60 NS_0_1 VB xm0_1_u14 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X61 xm0_1_u14 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X62 NS_0_1 VB xm0_1_u15 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X63 xm0_1_u15 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
Cw3 NS_0_1 VSS 2.1e-15
Cw4 NS_0_1 xm0_1_u0 4e-16
Cw5 xm0_1_u0 VSS 3e-16
X64 NS_U0 VB xmu0_u0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X65 xmu0_u0 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X66 NS_U0 VB xmu0_u1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X67 xmu0_u1 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X68 NS_U0 VB xmu0_u2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X69 xmu0_u2 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X70 NS_U0 VB xmu0_u3 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7134 pd=5.21 as=0.5166 ps=5.13 w=4.92 l=10.58
X71 xmu0_u3 VB VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
Cw6 NS_U0 VSS 2.1e-15
Cw7 NS_U0 xmu0_u0 4e-16
Cw8 xmu0_u0 VSS 3e-16
X72 VSS VSS xmdummy0 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.4268 pd=10.42 as=0.5166 ps=5.13 w=4.92 l=10.58
X73 xmdummy0 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X74 VSS VSS xmdummy1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.4268 pd=10.42 as=0.5166 ps=5.13 w=4.92 l=10.58
X75 xmdummy1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
X76 VSS VSS xmdummy2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.4268 pd=10.42 as=0.5166 ps=5.13 w=4.92 l=10.58
X77 xmdummy2 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5166 pd=5.13 as=1.4268 ps=10.42 w=4.92 l=10.58
Cw9 VB VSS 5e-15
Cw10 xmdummy0 xmdummy1 2e-16
Cw11 IOUTP xmdummy1 3e-16
X78 xs0_0_mp xs0_0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X79 xs0_0_qb xs0_0_a DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X80 xs0_0_q xs0_0_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X81 xs0_0_mn xs0_0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X82 xs0_0_clkb xtree_c0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X83 xs0_0_gp xs0_0_gn xs0_0_mp VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X84 xs0_0_a xs0_0_clkb D_0_0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X85 NS_0_0 VCAS xs0_0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X86 xs0_0_gp xs0_0_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X87 IOUTP xs0_0_gp xs0_0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X88 IOUTN xs0_0_gn xs0_0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X89 xs0_0_tail VCAS NS_0_0 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X90 xs0_0_gn xs0_0_q DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X91 xs0_0_q xs0_0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X92 xs0_0_clkb xtree_c0 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X93 xs0_0_a xtree_c0 D_0_0 DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X94 xs0_0_a xtree_c0 xs0_0_q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X95 xs0_0_qb xs0_0_a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X96 xs0_0_a xs0_0_clkb xs0_0_q DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X97 xs0_0_gn xs0_0_gp xs0_0_mn VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw12 xtree_c0 D_0_0 2.2056e-16
Cw13 xtree_c0 DVDD 6.545e-16
Cw14 xtree_c0 IOUTP 1.64e-18
Cw15 xtree_c0 VCAS 1.71e-18
Cw16 xtree_c0 VSS 2.83316e-15
Cw17 xtree_c0 xs0_0_a 2.2846e-16
Cw18 xtree_c0 xs0_0_clkb 1.67492e-15
Cw19 xtree_c0 xs0_0_q 2.8459e-16
Cw20 xtree_c0 xs0_0_qb 7.092e-17
Cw21 D_0_0 DVDD 1.7295e-16
Cw22 D_0_0 VSS 5.2979e-16
Cw23 D_0_0 xs0_0_a 2.23482e-15
Cw24 D_0_0 xs0_0_clkb 3.6678e-16
Cw25 D_0_0 xs0_0_q 1.20689e-15
Cw26 D_0_0 xs0_0_qb 8.249e-17
Cw27 DVDD VSS 9.30906e-15
Cw28 DVDD xs0_0_a 7.3874e-16
Cw29 DVDD xs0_0_clkb 7.6038e-16
Cw30 DVDD xs0_0_gn 1.25182e-15
Cw31 DVDD xs0_0_gp 1.31468e-15
Cw32 DVDD xs0_0_mn 3.6322e-16
Cw33 DVDD xs0_0_mp 1.17e-18
Cw34 DVDD xs0_0_q 3.79926e-15
Cw35 DVDD xs0_0_qb 4.16182e-15
Cw36 IOUTN VSS 2.7204e-16
Cw37 IOUTN xs0_0_a 2e-18
Cw38 IOUTN xs0_0_gn 4.4052e-16
Cw39 IOUTN xs0_0_gp 7.611e-17
Cw40 IOUTN xs0_0_mp 1.865e-17
Cw41 IOUTN xs0_0_tail 6.5124e-16
Cw42 IOUTP VSS 2.643e-16
Cw43 IOUTP xs0_0_gn 2.3586e-16
Cw44 IOUTP xs0_0_gp 9.745e-17
Cw45 IOUTP xs0_0_tail 7.3035e-16
Cw46 NS_0_0 VCAS 3.0579e-16
Cw47 NS_0_0 VSS 5.175e-17
Cw48 NS_0_0 xs0_0_tail 8.887e-16
Cw49 VCAS VSS 5.7974e-16
Cw50 VCAS xs0_0_gp 1.87e-18
Cw51 VCAS xs0_0_tail 4.7549e-16
Cw52 VSS xs0_0_a 3.06348e-15
Cw53 VSS xs0_0_clkb 1.36379e-15
Cw54 VSS xs0_0_gn 2.02866e-15
Cw55 VSS xs0_0_gp 2.79093e-15
Cw56 VSS xs0_0_mn 1.28291e-15
Cw57 VSS xs0_0_mp 1.32261e-15
Cw58 VSS xs0_0_q 3.32876e-15
Cw59 VSS xs0_0_qb 4.51584e-15
Cw60 VSS xs0_0_tail 1.61691e-15
Cw61 xs0_0_a xs0_0_clkb 2.6936e-16
Cw62 xs0_0_a xs0_0_gn 1.33e-18
Cw63 xs0_0_a xs0_0_gp 2.22e-18
Cw64 xs0_0_a xs0_0_mn 2.04e-18
Cw65 xs0_0_a xs0_0_q 1.40696e-15
Cw66 xs0_0_a xs0_0_qb 1.5741e-16
Cw67 xs0_0_clkb xs0_0_gn 1.831e-17
Cw68 xs0_0_clkb xs0_0_gp 1.322e-17
Cw69 xs0_0_clkb xs0_0_mn 1.353e-17
Cw70 xs0_0_clkb xs0_0_mp 2.78e-17
Cw71 xs0_0_clkb xs0_0_q 2.4116e-16
Cw72 xs0_0_clkb xs0_0_qb 1.0833e-16
Cw73 xs0_0_clkb xs0_0_tail 1.44e-18
Cw74 xs0_0_gn xs0_0_gp 8.9871e-16
Cw75 xs0_0_gn xs0_0_mn 1.05453e-15
Cw76 xs0_0_gn xs0_0_mp 1.50709e-15
Cw77 xs0_0_gn xs0_0_q 1.4207e-16
Cw78 xs0_0_gn xs0_0_qb 5.8717e-16
Cw79 xs0_0_gn xs0_0_tail 5.789e-16
Cw80 xs0_0_gp xs0_0_mn 8.0295e-16
Cw81 xs0_0_gp xs0_0_mp 8.5443e-16
Cw82 xs0_0_gp xs0_0_q 2.1999e-16
Cw83 xs0_0_gp xs0_0_qb 1.4559e-16
Cw84 xs0_0_gp xs0_0_tail 7.9048e-16
Cw85 xs0_0_mn xs0_0_mp 3.448e-16
Cw86 xs0_0_mn xs0_0_q 1.911e-16
Cw87 xs0_0_mn xs0_0_qb 3.9717e-16
Cw88 xs0_0_mp xs0_0_q 3.2425e-16
Cw89 xs0_0_mp xs0_0_qb 1.6264e-16
Cw90 xs0_0_mp xs0_0_tail 1.62e-18
Cw91 xs0_0_q xs0_0_qb 3.79581e-15
X98 xs0_1_mp xs0_1_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X99 xs0_1_qb xs0_1_a DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X100 xs0_1_q xs0_1_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X101 xs0_1_mn xs0_1_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X102 xs0_1_clkb xtree_c1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X103 xs0_1_gp xs0_1_gn xs0_1_mp VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X104 xs0_1_a xs0_1_clkb D_0_1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X105 NS_0_1 VCAS xs0_1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X106 xs0_1_gp xs0_1_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X107 IOUTP xs0_1_gp xs0_1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X108 IOUTN xs0_1_gn xs0_1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X109 xs0_1_tail VCAS NS_0_1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X110 xs0_1_gn xs0_1_q DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X111 xs0_1_q xs0_1_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X112 xs0_1_clkb xtree_c1 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X113 xs0_1_a xtree_c1 D_0_1 DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X114 xs0_1_a xtree_c1 xs0_1_q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X115 xs0_1_qb xs0_1_a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X116 xs0_1_a xs0_1_clkb xs0_1_q DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X117 xs0_1_gn xs0_1_gp xs0_1_mn VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw92 xtree_c1 D_0_1 2.2056e-16
Cw93 xtree_c1 DVDD 6.545e-16
Cw94 xtree_c1 IOUTP 1.64e-18
Cw95 xtree_c1 VCAS 1.71e-18
Cw96 xtree_c1 VSS 2.83316e-15
Cw97 xtree_c1 xs0_1_a 2.2846e-16
Cw98 xtree_c1 xs0_1_clkb 1.67492e-15
Cw99 xtree_c1 xs0_1_q 2.8459e-16
Cw100 xtree_c1 xs0_1_qb 7.092e-17
Cw101 D_0_1 DVDD 1.7295e-16
Cw102 D_0_1 VSS 5.2979e-16
Cw103 D_0_1 xs0_1_a 2.23482e-15
Cw104 D_0_1 xs0_1_clkb 3.6678e-16
Cw105 D_0_1 xs0_1_q 1.20689e-15
Cw106 D_0_1 xs0_1_qb 8.249e-17
Cw107 DVDD VSS 9.30906e-15
Cw108 DVDD xs0_1_a 7.3874e-16
Cw109 DVDD xs0_1_clkb 7.6038e-16
Cw110 DVDD xs0_1_gn 1.25182e-15
Cw111 DVDD xs0_1_gp 1.31468e-15
Cw112 DVDD xs0_1_mn 3.6322e-16
Cw113 DVDD xs0_1_mp 1.17e-18
Cw114 DVDD xs0_1_q 3.79926e-15
Cw115 DVDD xs0_1_qb 4.16182e-15
Cw116 IOUTN VSS 2.7204e-16
Cw117 IOUTN xs0_1_a 2e-18
Cw118 IOUTN xs0_1_gn 4.4052e-16
Cw119 IOUTN xs0_1_gp 7.611e-17
Cw120 IOUTN xs0_1_mp 1.865e-17
Cw121 IOUTN xs0_1_tail 6.5124e-16
Cw122 IOUTP VSS 2.643e-16
Cw123 IOUTP xs0_1_gn 2.3586e-16
Cw124 IOUTP xs0_1_gp 9.745e-17
Cw125 IOUTP xs0_1_tail 7.3035e-16
Cw126 NS_0_1 VCAS 3.0579e-16
Cw127 NS_0_1 VSS 5.175e-17
Cw128 NS_0_1 xs0_1_tail 8.887e-16
Cw129 VCAS VSS 5.7974e-16
Cw130 VCAS xs0_1_gp 1.87e-18
Cw131 VCAS xs0_1_tail 4.7549e-16
Cw132 VSS xs0_1_a 3.06348e-15
Cw133 VSS xs0_1_clkb 1.36379e-15
Cw134 VSS xs0_1_gn 2.02866e-15
Cw135 VSS xs0_1_gp 2.79093e-15
Cw136 VSS xs0_1_mn 1.28291e-15
Cw137 VSS xs0_1_mp 1.32261e-15
Cw138 VSS xs0_1_q 3.32876e-15
Cw139 VSS xs0_1_qb 4.51584e-15
Cw140 VSS xs0_1_tail 1.61691e-15
Cw141 xs0_1_a xs0_1_clkb 2.6936e-16
Cw142 xs0_1_a xs0_1_gn 1.33e-18
Cw143 xs0_1_a xs0_1_gp 2.22e-18
Cw144 xs0_1_a xs0_1_mn 2.04e-18
Cw145 xs0_1_a xs0_1_q 1.40696e-15
Cw146 xs0_1_a xs0_1_qb 1.5741e-16
Cw147 xs0_1_clkb xs0_1_gn 1.831e-17
Cw148 xs0_1_clkb xs0_1_gp 1.322e-17
Cw149 xs0_1_clkb xs0_1_mn 1.353e-17
Cw150 xs0_1_clkb xs0_1_mp 2.78e-17
Cw151 xs0_1_clkb xs0_1_q 2.4116e-16
Cw152 xs0_1_clkb xs0_1_qb 1.0833e-16
Cw153 xs0_1_clkb xs0_1_tail 1.44e-18
Cw154 xs0_1_gn xs0_1_gp 8.9871e-16
Cw155 xs0_1_gn xs0_1_mn 1.05453e-15
Cw156 xs0_1_gn xs0_1_mp 1.50709e-15
Cw157 xs0_1_gn xs0_1_q 1.4207e-16
Cw158 xs0_1_gn xs0_1_qb 5.8717e-16
Cw159 xs0_1_gn xs0_1_tail 5.789e-16
Cw160 xs0_1_gp xs0_1_mn 8.0295e-16
Cw161 xs0_1_gp xs0_1_mp 8.5443e-16
Cw162 xs0_1_gp xs0_1_q 2.1999e-16
Cw163 xs0_1_gp xs0_1_qb 1.4559e-16
Cw164 xs0_1_gp xs0_1_tail 7.9048e-16
Cw165 xs0_1_mn xs0_1_mp 3.448e-16
Cw166 xs0_1_mn xs0_1_q 1.911e-16
Cw167 xs0_1_mn xs0_1_qb 3.9717e-16
Cw168 xs0_1_mp xs0_1_q 3.2425e-16
Cw169 xs0_1_mp xs0_1_qb 1.6264e-16
Cw170 xs0_1_mp xs0_1_tail 1.62e-18
Cw171 xs0_1_q xs0_1_qb 3.79581e-15
X118 xsu0_mp xsu0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X119 xsu0_qb xsu0_a DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X120 xsu0_q xsu0_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X121 xsu0_mn xsu0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X122 xsu0_clkb xtree_c3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X123 xsu0_gp xsu0_gn xsu0_mp VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X124 xsu0_a xsu0_clkb D_U0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X125 NS_U0 VCAS xsu0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X126 xsu0_gp xsu0_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X127 IOUTP xsu0_gp xsu0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X128 IOUTN xsu0_gn xsu0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X129 xsu0_gn xsu0_q DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X130 xsu0_q xsu0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X131 xsu0_clkb xtree_c3 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X132 xsu0_a xtree_c3 D_U0 DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X133 xsu0_a xtree_c3 xsu0_q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X134 xsu0_qb xsu0_a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X135 xsu0_a xsu0_clkb xsu0_q DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X136 xsu0_gn xsu0_gp xsu0_mn VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw172 xtree_c3 D_U0 2.2056e-16
Cw173 xtree_c3 DVDD 6.545e-16
Cw174 xtree_c3 IOUTP 1.64e-18
Cw175 xtree_c3 VCAS 1.71e-18
Cw176 xtree_c3 VSS 2.83316e-15
Cw177 xtree_c3 xsu0_a 2.2846e-16
Cw178 xtree_c3 xsu0_clkb 1.67492e-15
Cw179 xtree_c3 xsu0_q 2.8459e-16
Cw180 xtree_c3 xsu0_qb 7.092e-17
Cw181 D_U0 DVDD 1.7295e-16
Cw182 D_U0 VSS 5.2979e-16
Cw183 D_U0 xsu0_a 2.23482e-15
Cw184 D_U0 xsu0_clkb 3.6678e-16
Cw185 D_U0 xsu0_q 1.20689e-15
Cw186 D_U0 xsu0_qb 8.249e-17
Cw187 DVDD VSS 9.30906e-15
Cw188 DVDD xsu0_a 7.3874e-16
Cw189 DVDD xsu0_clkb 7.6038e-16
Cw190 DVDD xsu0_gn 1.25182e-15
Cw191 DVDD xsu0_gp 1.31468e-15
Cw192 DVDD xsu0_mn 3.6322e-16
Cw193 DVDD xsu0_mp 1.17e-18
Cw194 DVDD xsu0_q 3.79926e-15
Cw195 DVDD xsu0_qb 4.16182e-15
Cw196 IOUTN VSS 2.7204e-16
Cw197 IOUTN xsu0_a 2e-18
Cw198 IOUTN xsu0_gn 4.4052e-16
Cw199 IOUTN xsu0_gp 7.611e-17
Cw200 IOUTN xsu0_mp 1.865e-17
Cw201 IOUTN xsu0_tail 6.5124e-16
Cw202 IOUTP VSS 2.643e-16
Cw203 IOUTP xsu0_gn 2.3586e-16
Cw204 IOUTP xsu0_gp 9.745e-17
Cw205 IOUTP xsu0_tail 7.3035e-16
Cw206 NS_U0 VCAS 3.0579e-16
Cw207 NS_U0 VSS 5.175e-17
Cw208 NS_U0 xsu0_tail 8.887e-16
Cw209 VCAS VSS 5.7974e-16
Cw210 VCAS xsu0_gp 1.87e-18
Cw211 VCAS xsu0_tail 4.7549e-16
Cw212 VSS xsu0_a 3.06348e-15
Cw213 VSS xsu0_clkb 1.36379e-15
Cw214 VSS xsu0_gn 2.02866e-15
Cw215 VSS xsu0_gp 2.79093e-15
Cw216 VSS xsu0_mn 1.28291e-15
Cw217 VSS xsu0_mp 1.32261e-15
Cw218 VSS xsu0_q 3.32876e-15
Cw219 VSS xsu0_qb 4.51584e-15
Cw220 VSS xsu0_tail 1.61691e-15
Cw221 xsu0_a xsu0_clkb 2.6936e-16
Cw222 xsu0_a xsu0_gn 1.33e-18
Cw223 xsu0_a xsu0_gp 2.22e-18
Cw224 xsu0_a xsu0_mn 2.04e-18
Cw225 xsu0_a xsu0_q 1.40696e-15
Cw226 xsu0_a xsu0_qb 1.5741e-16
Cw227 xsu0_clkb xsu0_gn 1.831e-17
Cw228 xsu0_clkb xsu0_gp 1.322e-17
Cw229 xsu0_clkb xsu0_mn 1.353e-17
Cw230 xsu0_clkb xsu0_mp 2.78e-17
Cw231 xsu0_clkb xsu0_q 2.4116e-16
Cw232 xsu0_clkb xsu0_qb 1.0833e-16
Cw233 xsu0_clkb xsu0_tail 1.44e-18
Cw234 xsu0_gn xsu0_gp 8.9871e-16
Cw235 xsu0_gn xsu0_mn 1.05453e-15
Cw236 xsu0_gn xsu0_mp 1.50709e-15
Cw237 xsu0_gn xsu0_q 1.4207e-16
Cw238 xsu0_gn xsu0_qb 5.8717e-16
Cw239 xsu0_gn xsu0_tail 5.789e-16
Cw240 xsu0_gp xsu0_mn 8.0295e-16
Cw241 xsu0_gp xsu0_mp 8.5443e-16
Cw242 xsu0_gp xsu0_q 2.1999e-16
Cw243 xsu0_gp xsu0_qb 1.4559e-16
Cw244 xsu0_gp xsu0_tail 7.9048e-16
Cw245 xsu0_mn xsu0_mp 3.448e-16
Cw246 xsu0_mn xsu0_q 1.911e-16
Cw247 xsu0_mn xsu0_qb 3.9717e-16
Cw248 xsu0_mp xsu0_q 3.2425e-16
Cw249 xsu0_mp xsu0_qb 1.6264e-16
Cw250 xsu0_mp xsu0_tail 1.62e-18
Cw251 xsu0_q xsu0_qb 3.79581e-15
X137 xtree_clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X138 xtree_clkb CLK DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X139 xtree_c0 xtree_clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X140 xtree_c0 xtree_clkb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X141 xtree_c1 xtree_clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X142 xtree_c1 xtree_clkb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X143 xtree_c3 xtree_clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X144 xtree_c3 xtree_clkb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X145 xdec0_0_0 D9 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X146 xdec0_0_0 D9 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X147 xdec0_0_1 xdec0_0_0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X148 xdec0_0_1 xdec0_0_0 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X149 xdec0_0_2 xdec0_0_1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X150 xdec0_0_2 xdec0_0_1 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X151 D_0_0 xdec0_0_2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X152 D_0_0 xdec0_0_2 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw252 D_0_0 VSS 1.5e-15
X153 xdec0_1_0 D8 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X154 xdec0_1_0 D8 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X155 xdec0_1_1 xdec0_1_0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X156 xdec0_1_1 xdec0_1_0 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X157 xdec0_1_2 xdec0_1_1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X158 xdec0_1_2 xdec0_1_1 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X159 D_0_1 xdec0_1_2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X160 D_0_1 xdec0_1_2 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw253 D_0_1 VSS 1.5e-15
X161 xdecu0_0 D7 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X162 xdecu0_0 D7 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X163 xdecu0_1 xdecu0_0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X164 xdecu0_1 xdecu0_0 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X165 xdecu0_2 xdecu0_1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X166 xdecu0_2 xdecu0_1 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X167 D_U0 xdecu0_2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X168 D_U0 xdecu0_2 DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw254 D_U0 VSS 1.5e-15
.ends dac_array
