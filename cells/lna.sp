* lna: drawn core with its three coils
.subckt lna rfin rfout iref core_on byp_on pd vdd vdd_lv vss
xcore rfin rfout base_in base emit tank iref core_on byp_on pd vdd vdd_lv vss lna_core
xlb base_in base coil l=1.6n ; cancels the input reactance with cbe and cin
xle emit vss coil l=0.16n ; sets re(zin) near 50 ohm
xlt tank vdd coil l=2.1n ; rp near 870 ohm at q = 12, the tap sets a loaded q near 3
.ends lna
