* q1 replica mirror and cascode gate stack, fed from iref through s_ref, with their vdd-domain enable
.subckt lna_bias base_in vcas en ref_on iref core_on pd vdd vdd_lv vss

* pd inverter
xpd_p pd_b pd vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u ng=1 ; static gate load
xpd_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as xpd_p

* bias enable shifter
* en_b sits at vdd unless vdd_lv is present, core_on is high and pd is low, so the bias defaults to off
xen_load en_b vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; 1 to 3 uA load, sets the trip near 0.85 V
xen_lv en_b vdd_lv en_1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; vdd_lv present
xen_pd en_1 pd_b en_2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; pd low
xen_core en_2 core_on vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; core_on high
xen_p1 en en_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; static gate load
xen_n1 en en_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xen_p1
xen_p2 off en vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; drives the shunt, header and pull-down gates
xen_n2 off en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xen_p2

* s_ref shifter, closed once pd falls with vdd_lv present
xref_load ref_b vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 ; as xen_load
xref_lv ref_b vdd_lv ref_1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; vdd_lv present
xref_pd ref_1 pd_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; pd low
xref_p ref_on ref_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 ; static gate load
xref_n ref_on ref_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as xref_p

* s_ref
xs_ref iref ref_on ref vss sg13_hv_nmos w=20u l=0.45u ng=4 ; 70 mV at 0.25 mA, under 0.3 nA from a pin at vdd, ff_hot
xsh_ref ref off vss vss sg13_hv_nmos w=20u l=0.45u ng=4 ; sinks all of iref while the bias is off

* replica of two q1 emitters at iref, 1/16 of i_c
* the replica's collector sits one vbe up, near q1's vce, so self-heating and early effect match
xqr ref rbase remit vss npn13G2 Nx=2 ; 2 of q1's 32 emitters
xrr_base ref rbase vss rppd w=0.5u l=23u b=3 ; 48 kohm, 16 x rb, so the base drops match q1's
xrr_emit remit vss vss rppd w=27u l=0.5u ; 7.4 ohm, 16 x the dc loss of le
xref_dec ref vss cap_cmim w=20u l=20u ; 0.6 pF holds the replica node against the rf on rb

* rb joins q1 at the cin side of lb, where the source is near 50 ohm
xrb ref base_in vss rppd w=0.5u l=5.6u ; 3 kohm, with cin near 9 ns of bias time constant; 1.5 kohm let q1's gain rise under a tone at the fast corners

* copy of half of iref for the vcas stack
xqc ccol cbase cemit vss npn13G2 Nx=1 ; half the replica
* the cascode holds xqc's collector a threshold under cg, under its vce limit even while xqc starves
* (as the bias starts, and under a large tone), when pref floats up to vdd less |vth|
xcas_qc pref cg ccol vss sg13_hv_nmos w=20u l=0.45u ng=8 ; wide, so that in triode at 2.25 V it costs xqc little of the vce that pref leaves
* cg at 0.72 of the headered supply, 1.59 V at ss_cold to 1.96 V at ff_cold: xqc keeps 0.36 V of vce or more
* where pref allows it, and a starved xqc stays under 1.4 V; a divider rather than vcas, whose loop through
* xqc would hold the bias off at start
xcg_top hdr cg vss rhigh w=0.5u l=8.6u b=1 ; 56 kohm, 14 uA with xcg_bot, and off with the header
xcg_bot cg vss vss rhigh w=0.5u l=11u b=3 ; 144 kohm, same material so that the ratio holds over the corners
xrc_base ref cbase vss rppd w=0.5u l=22.8u b=7 ; 95 kohm, 32 x rb
xrc_emit cemit vss vss rppd w=13.6u l=0.5u ; 14.7 ohm, 32 x the dc loss of le
xhdr hdr off vdd vdd sg13_hv_pmos w=40u l=0.45u ng=8 ; 40 mV at the mirror's 225 uA
xmp_ref pref pref hdr vdd sg13_hv_pmos w=7.5u l=1u ng=5 ; five 1.5 um fingers for matching, wide enough that xqc keeps 0.4 V of vce at 2.25 V
xmp_out vcas pref hdr vdd sg13_hv_pmos w=6u l=1u ng=4 ; 4:5 gives the stack 100 uA
* with the header open, pref would float up to vdd on xqc's collector
xpd_pref pref off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; holds pref, and through xcas_qc xqc's collector, near 0 V

* vcas stack keeps vce of q1 near one vbe at every supply
xmd vcas vcas smid vss sg13_hv_nmos w=4u l=0.45u ng=1 ; one m2 finger at 1/40 of i_c, m2's current density
xqd smid smid vss vss npn13G2 Nx=1 ; one q1 emitter, near q1's density
xsh_cas vcas off vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; pulls the cascode gate to 0 V
.ends lna_bias
