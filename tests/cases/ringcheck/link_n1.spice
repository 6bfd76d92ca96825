* block_link_a and block_link_b, whose tile rings are joined on metal, with the ground port of xb on N1
.subckt block_link_a IN OUT VSS
xa OUT IN S1 VSS tile_strap
xb OUT IN S2 N1 tile_strap
.ends block_link_a

.subckt block_link_b IN OUT VSS
xb OUT IN S2 N1 tile_strap
xa OUT IN S1 VSS tile_strap
.ends block_link_b
