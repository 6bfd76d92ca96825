* pair_a
.subckt pair_a DA DB GA GB S
+ VSS
.ends pair_a
