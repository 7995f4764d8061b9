* lumped coil, series loss set for Q at f0
.subckt coil p n l=1n q=10 f0=2.4g
L1 p loss {l}
R1 loss n {6.283185307179586*f0*l/q}
.ends coil
