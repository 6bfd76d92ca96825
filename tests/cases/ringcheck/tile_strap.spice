* tile_strap, a ringed tile whose S port a block may strap to the ring
.subckt tile_strap D G S VSS
XM0 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1
.ends tile_strap
