* block_pair_a and block_pair_b with xa tied to VSS and xb on N1, lines in both orders
.subckt block_pair_a IN OUT VSS
xa OUT IN VSS VSS tile_strap
xb OUT IN N1
+ VSS tile_strap m=1
.ends block_pair_a

.subckt block_pair_b IN OUT VSS
xb OUT IN N1
+ VSS tile_strap m=1
xa OUT IN VSS VSS tile_strap
.ends block_pair_b
