* q1 replica mirror and cascode gate stack, both fed from iref
.subckt lna_bias base_in vcas iref core_on vdd vdd_lv vss

* enable driver, high while the core is off
xdrv_p off core_on vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 ; static gate load
xdrv_n off core_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xdrv_p

* replica of one q1 unit at iref, 1/8 of i_c
xqr iref rbase remit vss npn13G2 Nx=4 ; one q1 unit
xrr_base iref rbase vss rppd w=0.5u l=11.04u b=7 ; 48 kohm, 8 x rb, so the base drops match q1's
xrr_emit remit vss vss rppd w=60u l=0.4u ; 3 ohm, 8 x the dc loss of le
xref_dec iref vss cap_cmim w=20u l=20u ; 0.6 pF holds the replica node against the rf on rb

* rb joins q1 at the cin side of lb, where the source is near 50 ohm
xrb iref base_in vss rppd w=0.5u l=11.4u ; 6 kohm, high against the 50 ohm source for little noise

* copy of iref for the vcas stack
xqc pref cbase cemit vss npn13G2 Nx=4 ; as xqr
xrc_base iref cbase vss rppd w=0.5u l=11.04u b=7 ; as xrr_base
xrc_emit cemit vss vss rppd w=60u l=0.4u ; as xrr_emit
xmp_ref pref pref vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 ; 1:1 mirror
xmp_out vcas pref vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2 ; as xmp_ref

* vcas stack keeps vce of q1 near one vbe at every supply
xmd vcas vcas smid vss sg13_hv_nmos w=20u l=0.45u ng=5 ; m2 / 8, the same current density
xqd smid smid vss vss npn13G2 Nx=4 ; one q1 unit at q1's density

* disable shunts, hv devices on the 2.5 V nodes
xsh_ref iref off vss vss sg13_hv_nmos w=40u l=0.45u ng=8 ; sinks all of iref from a gate at vdd_lv, ss_cold included
xsh_cas vcas off vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; pulls the cascode gate to 0 V

* wire loads
xw_iref iref vss cparasitic c=20f
xw_vcas vcas vss cparasitic c=20f
.ends lna_bias
