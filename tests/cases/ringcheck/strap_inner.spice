* block_strap in mixed case, with a tile that has no S port
.SUBCKT TILE_STRAP d g vss
XM0 d g s vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1
.ENDS TILE_STRAP
.Subckt Block_Strap IN OUT VSS
XS OUT IN VSS Tile_Strap
.Ends
