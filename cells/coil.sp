* lumped coil, q = 12 at 5.5 GHz
.subckt coil a b l=1n q=12 f0=5.5g
* series loss set at f0, also present at dc
l1 a m {l}
r1 m b {6.2831853*f0*l/q}
.ends coil
