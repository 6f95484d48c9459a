* rows_switch.spice  dac_switch as signoff extracts it, one cell
* The template of the hand-made switch rows and dac_array of tests/test_rows_bench.py
* and tests/test_array_bench.py.
.subckt dac_switch NS VCAS D CLK IOUTP IOUTN DVDD VSS
X0 mp qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 qb a DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X2 q qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X3 mn q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X4 clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 gp gn mp VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 a clkb D VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 NS VCAS tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X8 gp qb DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X9 IOUTP gp tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X10 IOUTN gn tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=0.15
X11 tail VCAS NS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X12 gn q DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X13 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X14 clkb CLK DVDD DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X15 a CLK D DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X16 a CLK q VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X17 qb a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X18 a clkb q DVDD sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
X19 gn gp mn VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 CLK D 2.2056e-16
Cw1 CLK DVDD 6.545e-16
Cw2 CLK IOUTP 1.64e-18
Cw3 CLK VCAS 1.71e-18
Cw4 CLK VSS 2.83316e-15
Cw5 CLK a 2.2846e-16
Cw6 CLK clkb 1.67492e-15
Cw7 CLK q 2.8459e-16
Cw8 CLK qb 7.092e-17
Cw9 D DVDD 1.7295e-16
Cw10 D VSS 5.2979e-16
Cw11 D a 2.23482e-15
Cw12 D clkb 3.6678e-16
Cw13 D q 1.20689e-15
Cw14 D qb 8.249e-17
Cw15 DVDD VSS 9.30906e-15
Cw16 DVDD a 7.3874e-16
Cw17 DVDD clkb 7.6038e-16
Cw18 DVDD gn 1.25182e-15
Cw19 DVDD gp 1.31468e-15
Cw20 DVDD mn 3.6322e-16
Cw21 DVDD mp 1.17e-18
Cw22 DVDD q 3.79926e-15
Cw23 DVDD qb 4.16182e-15
Cw24 IOUTN VSS 2.7204e-16
Cw25 IOUTN a 2e-18
Cw26 IOUTN gn 4.4052e-16
Cw27 IOUTN gp 7.611e-17
Cw28 IOUTN mp 1.865e-17
Cw29 IOUTN tail 6.5124e-16
Cw30 IOUTP VSS 2.643e-16
Cw31 IOUTP gn 2.3586e-16
Cw32 IOUTP gp 9.745e-17
Cw33 IOUTP tail 7.3035e-16
Cw34 NS VCAS 3.0579e-16
Cw35 NS VSS 5.175e-17
Cw36 NS tail 8.887e-16
Cw37 VCAS VSS 5.7974e-16
Cw38 VCAS gp 1.87e-18
Cw39 VCAS tail 4.7549e-16
Cw40 VSS a 3.06348e-15
Cw41 VSS clkb 1.36379e-15
Cw42 VSS gn 2.02866e-15
Cw43 VSS gp 2.79093e-15
Cw44 VSS mn 1.28291e-15
Cw45 VSS mp 1.32261e-15
Cw46 VSS q 3.32876e-15
Cw47 VSS qb 4.51584e-15
Cw48 VSS tail 1.61691e-15
Cw49 a clkb 2.6936e-16
Cw50 a gn 1.33e-18
Cw51 a gp 2.22e-18
Cw52 a mn 2.04e-18
Cw53 a q 1.40696e-15
Cw54 a qb 1.5741e-16
Cw55 clkb gn 1.831e-17
Cw56 clkb gp 1.322e-17
Cw57 clkb mn 1.353e-17
Cw58 clkb mp 2.78e-17
Cw59 clkb q 2.4116e-16
Cw60 clkb qb 1.0833e-16
Cw61 clkb tail 1.44e-18
Cw62 gn gp 8.9871e-16
Cw63 gn mn 1.05453e-15
Cw64 gn mp 1.50709e-15
Cw65 gn q 1.4207e-16
Cw66 gn qb 5.8717e-16
Cw67 gn tail 5.789e-16
Cw68 gp mn 8.0295e-16
Cw69 gp mp 8.5443e-16
Cw70 gp q 2.1999e-16
Cw71 gp qb 1.4559e-16
Cw72 gp tail 7.9048e-16
Cw73 mn mp 3.448e-16
Cw74 mn q 1.911e-16
Cw75 mn qb 3.9717e-16
Cw76 mp q 3.2425e-16
Cw77 mp qb 1.6264e-16
Cw78 mp tail 1.62e-18
Cw79 q qb 3.79581e-15
.ends dac_switch
