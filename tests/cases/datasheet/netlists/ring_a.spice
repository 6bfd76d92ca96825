* ring_a
.subckt dev_a D G S VSS
.ends dev_a
.subckt ring_a D G S VSS
X0 D G S VSS dev_a
.ends ring_a
