* block_strap with one net too few on its instance line
.subckt block_strap IN OUT VSS
xs OUT IN VSS tile_strap
.ends block_strap
