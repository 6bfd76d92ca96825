* block_pair_a and block_pair_b with xa on N2 and xb on N1
.subckt block_pair_a IN OUT VSS
xa OUT IN N2 VSS tile_strap
xb OUT IN N1 VSS tile_strap
.ends block_pair_a

.subckt block_pair_b IN OUT VSS
xb OUT IN N1 VSS tile_strap
xa OUT IN N2 VSS tile_strap
.ends block_pair_b
