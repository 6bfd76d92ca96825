* block_strap with an instance line cut short
.subckt block_strap IN OUT VSS
xs
.ends block_strap
