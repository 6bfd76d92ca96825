* block_strap with one net too many on its instance line
.subckt block_strap IN OUT VSS
xs OUT IN VSS VSS VSS tile_strap
.ends block_strap
