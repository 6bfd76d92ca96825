* block_strap whose instance line places another tile than the layout
.subckt block_strap IN OUT VSS
xs OUT IN VSS VSS tile_ringed
.ends block_strap
