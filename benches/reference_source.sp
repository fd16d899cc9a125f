* soc reference current, sourced into iref from vdd through an hv pmos mirror
.subckt reference_source iref vdd vss current=0.25m
xmp_diode diode diode vdd vdd sg13_hv_pmos w=40u l=1u ng=4 ; 1.3 V across the diode at 0.25 mA, tt
xmp_out iref diode vdd vdd sg13_hv_pmos w=40u l=1u ng=4 ; 1:1, within 5% up to 1.7 V on iref at 2.25 V

* the soc's own reference into the diode, ideal while the diode has headroom
* the current fades below 50 mV across it, so the source cannot drag the diode below vss with vdd absent
bref diode vss i={current}*(1-exp(-v(diode,vss)/50m))
.ends reference_source
