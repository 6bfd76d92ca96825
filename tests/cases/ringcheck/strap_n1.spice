* block_strap with the S port of its tile on N1
.subckt block_strap IN OUT VSS
xs OUT IN N1 VSS tile_strap
.ends block_strap
