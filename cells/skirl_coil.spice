* lumped coil with a series loss for a given q at 2.44 GHz
.subckt skirl_coil a b l=1n q=10
l1 a mid {l}
r1 mid b {2*3.14159265*2.44e9*l/q}
.ends skirl_coil
