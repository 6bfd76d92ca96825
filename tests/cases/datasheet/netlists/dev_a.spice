* dev_a
.subckt dev_a D G S VSS
XM0 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1
.ends dev_a
