* stand-in for lna_core with its ports and one device of each class
.subckt lna_core rfin rfout base_in base emit tank iref core_on byp_on pd vdd vdd_lv vss
xq1 col base emit vss npn13G2 Nx=4
xm2 tank vdd col vss sg13_hv_nmos w=4u l=0.45u
xs rfin core_on rfout vss sg13_lv_nmos w=5u l=0.13u
.ends lna_core
