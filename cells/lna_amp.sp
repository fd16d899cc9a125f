* high-gain path: input switch, hbt cascode, tapped tank, output switch
.subckt lna_amp rfin rfout base_in base emit tank vcas core_on vdd vdd_lv vss

* switch drivers
xdrv_p1 on_b core_on vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u ng=2
xdrv_n1 on_b core_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdrv_p2 on on_b vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.13u ng=2
xdrv_n2 on on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* input switch s_in, 3 ohm on for 0.2 dB of nf
* 10 kohm in the gate lets the gate follow the channel at rf, else the driver loads the signal
xs_in rfin gate_in inp vss sg13_lv_nmos w=200u l=0.13u ng=40
xrg_in on gate_in vss rppd w=0.5u l=19u
xbleed_in inp vss vss rppd w=0.5u l=29u
* dc block, 7 ohm at 5.5 GHz, absorbed by lb
xcin inp base_in cap_cmim w=52u l=52u

* q1, 8 units of four emitters at 0.5 mA each
xq1_1 col base emit vss npn13G2 Nx=4
xq1_2 col base emit vss npn13G2 Nx=4
xq1_3 col base emit vss npn13G2 Nx=4
xq1_4 col base emit vss npn13G2 Nx=4
xq1_5 col base emit vss npn13G2 Nx=4
xq1_6 col base emit vss npn13G2 Nx=4
xq1_7 col base emit vss npn13G2 Nx=4
xq1_8 col base emit vss npn13G2 Nx=4
* cbe 0.15 pF brings ropt of the stage to 50 ohm, see doc/sizing.rst
xcbe base emit cap_cmim w=10u l=10u

* cascode, 40 fingers of the vcas stack device
xm2 tank vcas col vss sg13_hv_nmos w=160u l=0.45u ng=40
xcas_dec vcas vss cap_cmim w=40u l=40u

* tank tap to 50 ohm
xc1 tank tap cap_cmim w=30u l=30u
xc2 tap vss cap_cmim w=25.6u l=25.6u
xbleed_tap tap vss vss rppd w=0.5u l=29u

* output switch s_hg, 6 ohm on
xs_hg tap gate_hg rfout vss sg13_lv_nmos w=100u l=0.13u ng=20
xrg_hg on gate_hg vss rppd w=0.5u l=19u

* wire loads
xw_base base vss cparasitic c=15f
xw_emit emit vss cparasitic c=10f
xw_col col vss cparasitic c=10f
xw_tank tank vss cparasitic c=20f
xw_tap tap vss cparasitic c=10f
xw_in rfin vss cparasitic c=15f
xw_out rfout vss cparasitic c=15f
.ends lna_amp
