* q1 replica mirror and cascode gate stack, both fed from iref
.subckt lna_bias base_in vcas iref core_on vdd vdd_lv vss

* enable driver, high while the core is off
xdrv_p off core_on vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1
xdrv_n off core_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* replica of one q1 unit at iref, 1/8 of i_c
* base resistor 8 x rb and emitter resistor 8 x the dc loss of le
xqr iref rbase remit vss npn13G2 Nx=4
xrr_base iref rbase vss rppd w=0.5u l=11.04u b=7
xrr_emit remit vss vss rppd w=60u l=0.4u
xref_dec iref vss cap_cmim w=20u l=20u

* rb joins q1 at the cin side of lb, 6 kohm for a 0.05 dB noise share
xrb iref base_in vss rppd w=0.5u l=11.4u

* copy of iref for the vcas stack, through a 1:1 hv pmos mirror
xqc pref cbase cemit vss npn13G2 Nx=4
xrc_base iref cbase vss rppd w=0.5u l=11.04u b=7
xrc_emit cemit vss vss rppd w=60u l=0.4u
xmp_ref pref pref vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xmp_out vcas pref vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2

* vcas stack: m2/8 over an hbt diode, so vce of q1 stays near one vbe at every supply
xmd vcas vcas smid vss sg13_hv_nmos w=20u l=0.45u ng=5
xqd smid smid vss vss npn13G2 Nx=4

* disable shunts, hv devices on the 2.5 V nodes
xsh_ref iref off vss vss sg13_hv_nmos w=40u l=0.45u ng=8
xsh_cas vcas off vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* wire loads
xw_iref iref vss cparasitic c=20f
xw_vcas vcas vss cparasitic c=20f
.ends lna_bias
