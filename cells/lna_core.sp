* drawn core: amplifier, bias, bypass attenuator, supply decoupling
.subckt lna_core rfin rfout base_in base emit tank iref core_on byp_on vdd vdd_lv vss
xamp rfin rfout base_in base emit tank vcas core_on vdd vdd_lv vss lna_amp
xbias base_in vcas iref core_on vdd vdd_lv vss lna_bias
xatten rfin rfout byp_on vdd_lv vss lna_atten

* vdd decoupling at the supply end of lt
* 10 pF keeps the tank's ac ground with up to 0.5 nH of supply route
xdec_vdd vdd vss cap_cmim w=82u l=82u
* 20 pF through 20 ohm damps the route's resonance with xdec_vdd near 2.2 GHz, else s21 peaks there above the band
xdamp_c vdd damp cap_cmim w=116u l=116u
xdamp_r damp vss vss rppd w=10u l=0.5u

* vdd_lv decoupling
xdec_lv vdd_lv vss cap_cmim w=26u l=26u ; 1 pF beside the switch drivers
.ends lna_core
