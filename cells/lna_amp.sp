* high-gain path: input switch, hbt cascode, tapped tank, output switch
.subckt lna_amp rfin rfout base_in base emit tank vcas col tap core_on vdd vdd_lv vss

* switch drivers
xdrv_p1 on_b core_on vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u ng=2 ; static load, twice the nmos for a mid-rail threshold
xdrv_n1 on_b core_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum
xdrv_p2 on on_b vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.13u ng=2 ; drives two 10 kohm gate resistors
xdrv_n2 on on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xdrv_p2

* input switch s_in
* the gate resistor lets the gate follow the channel at rf, else the driver loads the signal
xs_in rfin gate_in inp vss sg13_lv_nmos w=200u l=0.13u ng=40 rfmode=1 ; 3 ohm on, 0.2 dB of nf
xrg_in on gate_in vss rppd w=0.5u l=19u ; 10 kohm, about 2 ns with the s_in gate
xbleed_in inp vss vss rppd w=0.5u l=29u ; 15 kohm holds the isolated node at 0 V
xcin inp base_in cap_cmim w=45u l=45u ; 3 pF dc block, 10 ohm at 5.5 GHz taken up by lb, near 10 ns with rb

* q1, 8 units of four emitters at 0.5 mA each, 32 emitters sized in doc/sizing.rst
xq1_1 col base emit vss npn13G2 Nx=4
xq1_2 col base emit vss npn13G2 Nx=4
xq1_3 col base emit vss npn13G2 Nx=4
xq1_4 col base emit vss npn13G2 Nx=4
xq1_5 col base emit vss npn13G2 Nx=4
xq1_6 col base emit vss npn13G2 Nx=4
xq1_7 col base emit vss npn13G2 Nx=4
xq1_8 col base emit vss npn13G2 Nx=4
xcbe base emit cap_cmim w=10u l=10u ; 0.15 pF brings ropt of the stage to 50 ohm
* an overdriven input pulls the base 1.3 V under the emitter, past the 1 V bvebo of q1
xclamp_be emit emit base vss sg13_hv_nmos w=60u l=0.45u ng=12 ; 0.75 V of reverse vbe at +5 dBm, ff_cold, hv since the base reaches 1.4 V over vss

* cascode, two hv devices
* the upper one shares the tank's swing, so at +5 dBm neither passes 3.63 V
xm2 stack vcas col vss sg13_hv_nmos w=160u l=0.45u ng=40 rfmode=1 ; 40 fingers of the vcas stack device, low col impedance for little miller gain
xm3 tank vdd stack vss sg13_hv_nmos w=160u l=0.45u ng=40 rfmode=1 ; as xm2, gate on vdd
xcas_dec vcas vss cap_cmim w=36u l=44.5u ; 2.4 pF, 12 ohm at 5.5 GHz on the gate, narrowed to clear the bias leads
* col has no dc path while q1 and m2 are off, and the transient crawls there without one
xbleed_col col vss vss rppd w=0.5u l=23u b=3 ; 48 kohm, 17 uA in high gain

* tank clamp to vdd, two base-collector diodes
xclamp_t1 clamp_mid tank tank vss npn13G2 Nx=4 ; with xclamp_t2, holds the tank under vdd + 2.2 V at +5 dBm, ff_cold
xclamp_t2 vdd clamp_mid clamp_mid vss npn13G2 Nx=4 ; as xclamp_t1
* clamp_mid's substrate capacitance would leave the whole reverse swing on xclamp_t1
xclamp_bal tank clamp_mid cap_cmim w=3u l=3u ; splits the reverse swing near evenly, each under 1.5 V
* clamp_mid needs a dc path to both ends, else the operating point fails with klu at some corners
xclamp_r1 clamp_mid tank vss rppd w=0.5u l=23u b=1 ; 24 kohm, no dc current since the tank sits at vdd, 0.15 dB of gain
xclamp_r2 clamp_mid vdd vss rppd w=0.5u l=23u b=1 ; as xclamp_r1

* tank tap to 50 ohm
xc1 tank tap cap_cmim w=16.5u l=16.5u ; 0.41 pF, with c2, lt and the drawn wiring puts the tank between 5.5 and 5.8 GHz over the corners
xc2 tap vss cap_cmim w=17u l=17u ; 0.43 pF, a tap ratio near 2 trades peak gain for a flat band over the corners
xbleed_tap tap vss vss rppd w=0.5u l=29u ; 15 kohm holds the tap at 0 V while s_hg is open

* output switch s_hg
xs_hg tap gate_hg rfout vss sg13_lv_nmos w=100u l=0.13u ng=20 rfmode=1 ; 6 ohm on, 60 fF on rfout when open
xrg_hg on gate_hg vss rppd w=0.5u l=19u ; as xrg_in
.ends lna_amp
