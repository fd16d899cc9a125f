* q1 replica mirror and cascode gate stack, both fed from iref
.subckt lna_bias base_in vcas iref core_on vdd vdd_lv vss

* enable driver, high while the core is off
xdrv_p off core_on vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 ; static gate load
xdrv_n off core_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xdrv_p

* replica of two q1 emitters at iref, 1/16 of i_c
* the replica's collector sits one vbe up, near q1's vce, so self-heating and early effect match
xqr iref rbase remit vss npn13G2 Nx=2 ; 2 of q1's 32 emitters
xrr_base iref rbase vss rppd w=0.5u l=23u b=3 ; 48 kohm, 16 x rb, so the base drops match q1's
xrr_emit remit vss vss rppd w=27u l=0.5u ; 7.4 ohm, 16 x the dc loss of le
xref_dec iref vss cap_cmim w=20u l=20u ; 0.6 pF holds the replica node against the rf on rb

* rb joins q1 at the cin side of lb, where the source is near 50 ohm
xrb iref base_in vss rppd w=0.5u l=5.6u ; 3 kohm halves the bias time constant of 6 kohm for 0.04 dB of nf

* copy of half of iref for the vcas stack
xqc pref cbase cemit vss npn13G2 Nx=1 ; half the replica
xrc_base iref cbase vss rppd w=0.5u l=22.8u b=7 ; 95 kohm, 32 x rb
xrc_emit cemit vss vss rppd w=13.6u l=0.5u ; 14.7 ohm, 32 x the dc loss of le
xmp_ref pref pref vdd vdd sg13_hv_pmos w=5u l=1u ng=5 ; five 1 um fingers for matching
xmp_out vcas pref vdd vdd sg13_hv_pmos w=4u l=1u ng=4 ; 4:5 gives the stack 100 uA

* vcas stack keeps vce of q1 near one vbe at every supply
xmd vcas vcas smid vss sg13_hv_nmos w=4u l=0.45u ng=1 ; one m2 finger at 1/40 of i_c, m2's current density
xqd smid smid vss vss npn13G2 Nx=1 ; one q1 emitter, near q1's density

* disable shunts, hv devices on the 2.5 V nodes
xsh_ref iref off vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ; sinks all of iref from a gate at vdd_lv, ss_cold included
xsh_cas vcas off vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; pulls the cascode gate to 0 V
.ends lna_bias
