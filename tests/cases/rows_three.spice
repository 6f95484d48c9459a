* rows_three.spice  hand-made switch rows of three cells in the extracted form
* Sites 0_0 and 0_1 and the unary U0 (one 2/0.5 cascode finger, 0.42/0.18 switches),
* behind two clock inverters that also drive one clock-load cell.
.subckt dac_switchrows NS_0_0 NS_0_1 NS_U0 D_0_0 D_0_1 D_U0 CLK IOUTP IOUTN VCAS DVDD VSS
X0 xs0_0_mp xs0_0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 xs0_0_qb xs0_0_a DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X2 xs0_0_q xs0_0_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X3 xs0_0_mn xs0_0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X4 xs0_0_clkb xtree_clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 xs0_0_gp xs0_0_gn xs0_0_mp VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 xs0_0_a xs0_0_clkb D_0_0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 NS_0_0 VCAS xs0_0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X8 xs0_0_gp xs0_0_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X9 IOUTP xs0_0_gp xs0_0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X10 IOUTN xs0_0_gn xs0_0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X11 xs0_0_tail VCAS NS_0_0 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X12 xs0_0_gn xs0_0_q DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X13 xs0_0_q xs0_0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X14 xs0_0_clkb xtree_clk DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X15 xs0_0_a xtree_clk D_0_0 DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X16 xs0_0_a xtree_clk xs0_0_q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X17 xs0_0_qb xs0_0_a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X18 xs0_0_a xs0_0_clkb xs0_0_q DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X19 xs0_0_gn xs0_0_gp xs0_0_mn VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 xtree_clk D_0_0 2.2056e-16
Cw1 xtree_clk DVDD 6.545e-16
Cw2 xtree_clk IOUTP 1.64e-18
Cw3 xtree_clk VCAS 1.71e-18
Cw4 xtree_clk VSS 2.83316e-15
Cw5 xtree_clk xs0_0_a 2.2846e-16
Cw6 xtree_clk xs0_0_clkb 1.67492e-15
Cw7 xtree_clk xs0_0_q 2.8459e-16
Cw8 xtree_clk xs0_0_qb 7.092e-17
Cw9 D_0_0 DVDD 1.7295e-16
Cw10 D_0_0 VSS 5.2979e-16
Cw11 D_0_0 xs0_0_a 2.23482e-15
Cw12 D_0_0 xs0_0_clkb 3.6678e-16
Cw13 D_0_0 xs0_0_q 1.20689e-15
Cw14 D_0_0 xs0_0_qb 8.249e-17
Cw15 DVDD VSS 9.30906e-15
Cw16 DVDD xs0_0_a 7.3874e-16
Cw17 DVDD xs0_0_clkb 7.6038e-16
Cw18 DVDD xs0_0_gn 1.25182e-15
Cw19 DVDD xs0_0_gp 1.31468e-15
Cw20 DVDD xs0_0_mn 3.6322e-16
Cw21 DVDD xs0_0_mp 1.17e-18
Cw22 DVDD xs0_0_q 3.79926e-15
Cw23 DVDD xs0_0_qb 4.16182e-15
Cw24 IOUTN VSS 2.7204e-16
Cw25 IOUTN xs0_0_a 2e-18
Cw26 IOUTN xs0_0_gn 4.4052e-16
Cw27 IOUTN xs0_0_gp 7.611e-17
Cw28 IOUTN xs0_0_mp 1.865e-17
Cw29 IOUTN xs0_0_tail 6.5124e-16
Cw30 IOUTP VSS 2.643e-16
Cw31 IOUTP xs0_0_gn 2.3586e-16
Cw32 IOUTP xs0_0_gp 9.745e-17
Cw33 IOUTP xs0_0_tail 7.3035e-16
Cw34 NS_0_0 VCAS 3.0579e-16
Cw35 NS_0_0 VSS 5.175e-17
Cw36 NS_0_0 xs0_0_tail 8.887e-16
Cw37 VCAS VSS 5.7974e-16
Cw38 VCAS xs0_0_gp 1.87e-18
Cw39 VCAS xs0_0_tail 4.7549e-16
Cw40 VSS xs0_0_a 3.06348e-15
Cw41 VSS xs0_0_clkb 1.36379e-15
Cw42 VSS xs0_0_gn 2.02866e-15
Cw43 VSS xs0_0_gp 2.79093e-15
Cw44 VSS xs0_0_mn 1.28291e-15
Cw45 VSS xs0_0_mp 1.32261e-15
Cw46 VSS xs0_0_q 3.32876e-15
Cw47 VSS xs0_0_qb 4.51584e-15
Cw48 VSS xs0_0_tail 1.61691e-15
Cw49 xs0_0_a xs0_0_clkb 2.6936e-16
Cw50 xs0_0_a xs0_0_gn 1.33e-18
Cw51 xs0_0_a xs0_0_gp 2.22e-18
Cw52 xs0_0_a xs0_0_mn 2.04e-18
Cw53 xs0_0_a xs0_0_q 1.40696e-15
Cw54 xs0_0_a xs0_0_qb 1.5741e-16
Cw55 xs0_0_clkb xs0_0_gn 1.831e-17
Cw56 xs0_0_clkb xs0_0_gp 1.322e-17
Cw57 xs0_0_clkb xs0_0_mn 1.353e-17
Cw58 xs0_0_clkb xs0_0_mp 2.78e-17
Cw59 xs0_0_clkb xs0_0_q 2.4116e-16
Cw60 xs0_0_clkb xs0_0_qb 1.0833e-16
Cw61 xs0_0_clkb xs0_0_tail 1.44e-18
Cw62 xs0_0_gn xs0_0_gp 8.9871e-16
Cw63 xs0_0_gn xs0_0_mn 1.05453e-15
Cw64 xs0_0_gn xs0_0_mp 1.50709e-15
Cw65 xs0_0_gn xs0_0_q 1.4207e-16
Cw66 xs0_0_gn xs0_0_qb 5.8717e-16
Cw67 xs0_0_gn xs0_0_tail 5.789e-16
Cw68 xs0_0_gp xs0_0_mn 8.0295e-16
Cw69 xs0_0_gp xs0_0_mp 8.5443e-16
Cw70 xs0_0_gp xs0_0_q 2.1999e-16
Cw71 xs0_0_gp xs0_0_qb 1.4559e-16
Cw72 xs0_0_gp xs0_0_tail 7.9048e-16
Cw73 xs0_0_mn xs0_0_mp 3.448e-16
Cw74 xs0_0_mn xs0_0_q 1.911e-16
Cw75 xs0_0_mn xs0_0_qb 3.9717e-16
Cw76 xs0_0_mp xs0_0_q 3.2425e-16
Cw77 xs0_0_mp xs0_0_qb 1.6264e-16
Cw78 xs0_0_mp xs0_0_tail 1.62e-18
Cw79 xs0_0_q xs0_0_qb 3.79581e-15
X20 xs0_1_mp xs0_1_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X21 xs0_1_qb xs0_1_a DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X22 xs0_1_q xs0_1_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X23 xs0_1_mn xs0_1_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X24 xs0_1_clkb xtree_clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X25 xs0_1_gp xs0_1_gn xs0_1_mp VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X26 xs0_1_a xs0_1_clkb D_0_1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X27 NS_0_1 VCAS xs0_1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X28 xs0_1_gp xs0_1_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X29 IOUTP xs0_1_gp xs0_1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X30 IOUTN xs0_1_gn xs0_1_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X31 xs0_1_tail VCAS NS_0_1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X32 xs0_1_gn xs0_1_q DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X33 xs0_1_q xs0_1_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X34 xs0_1_clkb xtree_clk DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X35 xs0_1_a xtree_clk D_0_1 DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X36 xs0_1_a xtree_clk xs0_1_q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X37 xs0_1_qb xs0_1_a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X38 xs0_1_a xs0_1_clkb xs0_1_q DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X39 xs0_1_gn xs0_1_gp xs0_1_mn VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw80 xtree_clk D_0_1 2.2056e-16
Cw81 xtree_clk DVDD 6.545e-16
Cw82 xtree_clk IOUTP 1.64e-18
Cw83 xtree_clk VCAS 1.71e-18
Cw84 xtree_clk VSS 2.83316e-15
Cw85 xtree_clk xs0_1_a 2.2846e-16
Cw86 xtree_clk xs0_1_clkb 1.67492e-15
Cw87 xtree_clk xs0_1_q 2.8459e-16
Cw88 xtree_clk xs0_1_qb 7.092e-17
Cw89 D_0_1 DVDD 1.7295e-16
Cw90 D_0_1 VSS 5.2979e-16
Cw91 D_0_1 xs0_1_a 2.23482e-15
Cw92 D_0_1 xs0_1_clkb 3.6678e-16
Cw93 D_0_1 xs0_1_q 1.20689e-15
Cw94 D_0_1 xs0_1_qb 8.249e-17
Cw95 DVDD VSS 9.30906e-15
Cw96 DVDD xs0_1_a 7.3874e-16
Cw97 DVDD xs0_1_clkb 7.6038e-16
Cw98 DVDD xs0_1_gn 1.25182e-15
Cw99 DVDD xs0_1_gp 1.31468e-15
Cw100 DVDD xs0_1_mn 3.6322e-16
Cw101 DVDD xs0_1_mp 1.17e-18
Cw102 DVDD xs0_1_q 3.79926e-15
Cw103 DVDD xs0_1_qb 4.16182e-15
Cw104 IOUTN VSS 2.7204e-16
Cw105 IOUTN xs0_1_a 2e-18
Cw106 IOUTN xs0_1_gn 4.4052e-16
Cw107 IOUTN xs0_1_gp 7.611e-17
Cw108 IOUTN xs0_1_mp 1.865e-17
Cw109 IOUTN xs0_1_tail 6.5124e-16
Cw110 IOUTP VSS 2.643e-16
Cw111 IOUTP xs0_1_gn 2.3586e-16
Cw112 IOUTP xs0_1_gp 9.745e-17
Cw113 IOUTP xs0_1_tail 7.3035e-16
Cw114 NS_0_1 VCAS 3.0579e-16
Cw115 NS_0_1 VSS 5.175e-17
Cw116 NS_0_1 xs0_1_tail 8.887e-16
Cw117 VCAS VSS 5.7974e-16
Cw118 VCAS xs0_1_gp 1.87e-18
Cw119 VCAS xs0_1_tail 4.7549e-16
Cw120 VSS xs0_1_a 3.06348e-15
Cw121 VSS xs0_1_clkb 1.36379e-15
Cw122 VSS xs0_1_gn 2.02866e-15
Cw123 VSS xs0_1_gp 2.79093e-15
Cw124 VSS xs0_1_mn 1.28291e-15
Cw125 VSS xs0_1_mp 1.32261e-15
Cw126 VSS xs0_1_q 3.32876e-15
Cw127 VSS xs0_1_qb 4.51584e-15
Cw128 VSS xs0_1_tail 1.61691e-15
Cw129 xs0_1_a xs0_1_clkb 2.6936e-16
Cw130 xs0_1_a xs0_1_gn 1.33e-18
Cw131 xs0_1_a xs0_1_gp 2.22e-18
Cw132 xs0_1_a xs0_1_mn 2.04e-18
Cw133 xs0_1_a xs0_1_q 1.40696e-15
Cw134 xs0_1_a xs0_1_qb 1.5741e-16
Cw135 xs0_1_clkb xs0_1_gn 1.831e-17
Cw136 xs0_1_clkb xs0_1_gp 1.322e-17
Cw137 xs0_1_clkb xs0_1_mn 1.353e-17
Cw138 xs0_1_clkb xs0_1_mp 2.78e-17
Cw139 xs0_1_clkb xs0_1_q 2.4116e-16
Cw140 xs0_1_clkb xs0_1_qb 1.0833e-16
Cw141 xs0_1_clkb xs0_1_tail 1.44e-18
Cw142 xs0_1_gn xs0_1_gp 8.9871e-16
Cw143 xs0_1_gn xs0_1_mn 1.05453e-15
Cw144 xs0_1_gn xs0_1_mp 1.50709e-15
Cw145 xs0_1_gn xs0_1_q 1.4207e-16
Cw146 xs0_1_gn xs0_1_qb 5.8717e-16
Cw147 xs0_1_gn xs0_1_tail 5.789e-16
Cw148 xs0_1_gp xs0_1_mn 8.0295e-16
Cw149 xs0_1_gp xs0_1_mp 8.5443e-16
Cw150 xs0_1_gp xs0_1_q 2.1999e-16
Cw151 xs0_1_gp xs0_1_qb 1.4559e-16
Cw152 xs0_1_gp xs0_1_tail 7.9048e-16
Cw153 xs0_1_mn xs0_1_mp 3.448e-16
Cw154 xs0_1_mn xs0_1_q 1.911e-16
Cw155 xs0_1_mn xs0_1_qb 3.9717e-16
Cw156 xs0_1_mp xs0_1_q 3.2425e-16
Cw157 xs0_1_mp xs0_1_qb 1.6264e-16
Cw158 xs0_1_mp xs0_1_tail 1.62e-18
Cw159 xs0_1_q xs0_1_qb 3.79581e-15
X40 xsu0_mp xsu0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X41 xsu0_qb xsu0_a DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X42 xsu0_q xsu0_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X43 xsu0_mn xsu0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X44 xsu0_clkb xtree_clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X45 xsu0_gp xsu0_gn xsu0_mp VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X46 xsu0_a xsu0_clkb D_U0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X47 NS_U0 VCAS xsu0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X48 xsu0_gp xsu0_qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X49 IOUTP xsu0_gp xsu0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X50 IOUTN xsu0_gn xsu0_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
X51 xsu0_gn xsu0_q DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X52 xsu0_q xsu0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X53 xsu0_clkb xtree_clk DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X54 xsu0_a xtree_clk D_U0 DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X55 xsu0_a xtree_clk xsu0_q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X56 xsu0_qb xsu0_a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X57 xsu0_a xsu0_clkb xsu0_q DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X58 xsu0_gn xsu0_gp xsu0_mn VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw160 xtree_clk D_U0 2.2056e-16
Cw161 xtree_clk DVDD 6.545e-16
Cw162 xtree_clk IOUTP 1.64e-18
Cw163 xtree_clk VCAS 1.71e-18
Cw164 xtree_clk VSS 2.83316e-15
Cw165 xtree_clk xsu0_a 2.2846e-16
Cw166 xtree_clk xsu0_clkb 1.67492e-15
Cw167 xtree_clk xsu0_q 2.8459e-16
Cw168 xtree_clk xsu0_qb 7.092e-17
Cw169 D_U0 DVDD 1.7295e-16
Cw170 D_U0 VSS 5.2979e-16
Cw171 D_U0 xsu0_a 2.23482e-15
Cw172 D_U0 xsu0_clkb 3.6678e-16
Cw173 D_U0 xsu0_q 1.20689e-15
Cw174 D_U0 xsu0_qb 8.249e-17
Cw175 DVDD VSS 9.30906e-15
Cw176 DVDD xsu0_a 7.3874e-16
Cw177 DVDD xsu0_clkb 7.6038e-16
Cw178 DVDD xsu0_gn 1.25182e-15
Cw179 DVDD xsu0_gp 1.31468e-15
Cw180 DVDD xsu0_mn 3.6322e-16
Cw181 DVDD xsu0_mp 1.17e-18
Cw182 DVDD xsu0_q 3.79926e-15
Cw183 DVDD xsu0_qb 4.16182e-15
Cw184 IOUTN VSS 2.7204e-16
Cw185 IOUTN xsu0_a 2e-18
Cw186 IOUTN xsu0_gn 4.4052e-16
Cw187 IOUTN xsu0_gp 7.611e-17
Cw188 IOUTN xsu0_mp 1.865e-17
Cw189 IOUTN xsu0_tail 6.5124e-16
Cw190 IOUTP VSS 2.643e-16
Cw191 IOUTP xsu0_gn 2.3586e-16
Cw192 IOUTP xsu0_gp 9.745e-17
Cw193 IOUTP xsu0_tail 7.3035e-16
Cw194 NS_U0 VCAS 3.0579e-16
Cw195 NS_U0 VSS 5.175e-17
Cw196 NS_U0 xsu0_tail 8.887e-16
Cw197 VCAS VSS 5.7974e-16
Cw198 VCAS xsu0_gp 1.87e-18
Cw199 VCAS xsu0_tail 4.7549e-16
Cw200 VSS xsu0_a 3.06348e-15
Cw201 VSS xsu0_clkb 1.36379e-15
Cw202 VSS xsu0_gn 2.02866e-15
Cw203 VSS xsu0_gp 2.79093e-15
Cw204 VSS xsu0_mn 1.28291e-15
Cw205 VSS xsu0_mp 1.32261e-15
Cw206 VSS xsu0_q 3.32876e-15
Cw207 VSS xsu0_qb 4.51584e-15
Cw208 VSS xsu0_tail 1.61691e-15
Cw209 xsu0_a xsu0_clkb 2.6936e-16
Cw210 xsu0_a xsu0_gn 1.33e-18
Cw211 xsu0_a xsu0_gp 2.22e-18
Cw212 xsu0_a xsu0_mn 2.04e-18
Cw213 xsu0_a xsu0_q 1.40696e-15
Cw214 xsu0_a xsu0_qb 1.5741e-16
Cw215 xsu0_clkb xsu0_gn 1.831e-17
Cw216 xsu0_clkb xsu0_gp 1.322e-17
Cw217 xsu0_clkb xsu0_mn 1.353e-17
Cw218 xsu0_clkb xsu0_mp 2.78e-17
Cw219 xsu0_clkb xsu0_q 2.4116e-16
Cw220 xsu0_clkb xsu0_qb 1.0833e-16
Cw221 xsu0_clkb xsu0_tail 1.44e-18
Cw222 xsu0_gn xsu0_gp 8.9871e-16
Cw223 xsu0_gn xsu0_mn 1.05453e-15
Cw224 xsu0_gn xsu0_mp 1.50709e-15
Cw225 xsu0_gn xsu0_q 1.4207e-16
Cw226 xsu0_gn xsu0_qb 5.8717e-16
Cw227 xsu0_gn xsu0_tail 5.789e-16
Cw228 xsu0_gp xsu0_mn 8.0295e-16
Cw229 xsu0_gp xsu0_mp 8.5443e-16
Cw230 xsu0_gp xsu0_q 2.1999e-16
Cw231 xsu0_gp xsu0_qb 1.4559e-16
Cw232 xsu0_gp xsu0_tail 7.9048e-16
Cw233 xsu0_mn xsu0_mp 3.448e-16
Cw234 xsu0_mn xsu0_q 1.911e-16
Cw235 xsu0_mn xsu0_qb 3.9717e-16
Cw236 xsu0_mp xsu0_q 3.2425e-16
Cw237 xsu0_mp xsu0_qb 1.6264e-16
Cw238 xsu0_mp xsu0_tail 1.62e-18
Cw239 xsu0_q xsu0_qb 3.79581e-15
X59 xtree_clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X60 xtree_clkb CLK DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X61 xtree_clk xtree_clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X62 xtree_clk xtree_clkb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
Cw240 xtree_clkb VSS 2.1e-15
Cw241 xtree_clk VSS 8.4e-15
Cw242 xtree_clk DVDD 1.9e-15
X63 xl0_clkb xtree_clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X64 xl0_clkb xtree_clk DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X65 xl0_a xtree_clk DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X66 xl0_a xtree_clk VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X67 xl0_a xl0_clkb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X68 xl0_a xl0_clkb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
Cw243 xl0_clkb VSS 1.4e-15
.ends dac_switchrows
