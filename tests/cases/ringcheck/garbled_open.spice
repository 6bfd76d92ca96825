* block_strap with no .ends line
.subckt block_strap IN OUT VSS
xs OUT IN VSS VSS tile_strap
