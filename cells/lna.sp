* lna: drawn core with its three coils
.subckt lna rfin rfout iref core_on byp_on vdd vdd_lv vss
xcore rfin rfout base_in base emit tank iref core_on byp_on vdd vdd_lv vss lna_core
xlb base_in base coil l=1.77n
xle emit vss coil l=0.133n
xlt tank vdd coil l=1.2n
.ends lna
