* gates_switch_faults.spice  gate subcircuits, each broken one way, for the switch-level tests

* PMOS in series: with A high and B low nothing drives Y
.subckt nand2_floating A B Y DVDD VSS
XMNA Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A P1 DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPB P1 B DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends nand2_floating

* NMOS in parallel: with A low and B high both rails drive Y
.subckt nand2_fighting A B Y DVDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPB Y B DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends nand2_fighting

* a clean NOR2, which is the wrong logic for a NAND2
.subckt nor2_as_nand2 A B Y DVDD VSS
XMPB DVDD B P1 DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPA P1 A Y DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nor2_as_nand2
