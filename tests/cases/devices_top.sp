* two levels of cells around every device class, with the kit's passives
.SUBCKT leaf a b c vss
XM1 a b c vss sg13_lv_nmos w=1u l=0.13u ; a comment
XM2 c b
+ inside vss sg13_HV_pmos w=2u l=0.45u
XQ1 a b c vss npn13G2 Nx=4
xr1 a vss vss rppd w=0.5u l=10u
xc1 a 0 cap_cmim w=10u l=10u
r1 a b 1k
.ENDS leaf
.subckt pair in out sub
x1 in mid out sub leaf
x2 mid in inner sub leaf
.ends pair
