* block_strap with the S port of its tile tied to VSS
.subckt block_strap IN OUT VSS
xs OUT IN VSS VSS tile_strap
.ends block_strap
