* drawn core: amplifier, bias, bypass attenuator, supply decoupling
.subckt lna_core rfin rfout base_in base emit tank iref core_on byp_on pd vdd vdd_lv vss
* q1's collector, the tap and the two vdd-domain enables are named here, so benches probe them the same way on the drawn core
xamp rfin rfout base_in base emit tank vcas col tap core_on vdd vdd_lv vss lna_amp
xbias base_in vcas en ref_on iref core_on pd vdd vdd_lv vss lna_bias
xatten rfin rfout byp_on vdd_lv vss lna_atten

* vdd decoupling at the supply end of lt
* 10 pF keeps the tank's ac ground with up to 0.5 nH of supply route
* every mim here is a 58 um unit, since one mim may not exceed 75 x 75 um
xdec_vdd1 vdd vss cap_cmim w=58u l=58u
xdec_vdd2 vdd vss cap_cmim w=58u l=58u

* 20 pF through 20 ohm damps the route's resonance with the 10 pF near 2.2 GHz, else s21 peaks there above the band
xdamp_c1 vdd damp cap_cmim w=58u l=58u
xdamp_c2 vdd damp cap_cmim w=58u l=58u
xdamp_c3 vdd damp cap_cmim w=58u l=58u
xdamp_c4 vdd damp cap_cmim w=58u l=58u
xdamp_r damp vss vss rppd w=10u l=0.5u

* vdd_lv decoupling
xdec_lv vdd_lv vss cap_cmim w=26u l=26u ; 1 pF beside the switch drivers
.ends lna_core
