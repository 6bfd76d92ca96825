* block_twice, whose layout gives the id xa to two uses
.subckt block_twice IN OUT VSS
xa OUT IN VSS VSS tile_strap
.ends block_twice
