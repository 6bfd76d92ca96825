* block_strap whose netlist names another instance than the layout
.subckt block_strap IN OUT VSS
xother OUT IN VSS VSS tile_strap
.ends block_strap
