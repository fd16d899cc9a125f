* lna: drawn core with its three coils
.subckt lna rfin rfout iref core_on byp_on vdd vdd_lv vss
xcore rfin rfout base_in base emit tank iref core_on byp_on vdd vdd_lv vss lna_core
xlb base_in base coil l=1.77n ; cancels the input reactance with cbe = 0.15 pF and cin
xle emit vss coil l=0.133n ; sets re(zin) near 50 ohm
xlt tank vdd coil l=1.2n ; rp near 600 ohm at q = 12
.ends lna
