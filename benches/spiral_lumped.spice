* Lumped spiral model
* Series L and R, with Q of 2.9 at 900 MHz as in the reference chip.
* Give l at every instance; the default of zero inductance leaves no tank.
.subckt spiral_lumped a b l=0
L1 a mid {l}
R1 mid b {2*3.141592653589793*900e6*l/2.9}
.ends spiral_lumped
