.subckt lna_atten rfin rfout byp_on vdd_lv vss

* switch drivers
xinv1n drive_shunt byp_on vss vss sg13_lv_nmos w=1u l=0.13u ; static load, so a minimum inverter is enough
xinv1p drive_shunt byp_on vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u ; twice the nmos for a mid-rail threshold
xinv2n drive_series drive_shunt vss vss sg13_lv_nmos w=1u l=0.13u ; as the first stage
xinv2p drive_series drive_shunt vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u ; as the first stage

* gate resistors
xrg1 drive_series gate_s1 vss rppd w=0.5u l=40u ; 20 kohm lets the gate follow the channel, 4.3 ns to 90% with the s1 gate
xrg2 drive_series gate_s2 vss rppd w=0.5u l=40u ; as xrg1
xrg3 drive_shunt gate_s3 vss rppd w=0.5u l=40u ; as xrg1
xrg4 drive_shunt gate_s4 vss rppd w=0.5u l=40u ; as xrg1

* series switches
* s1 and s2 sit at the ports, so an open switch hides the mim and the pad from the amplifier
xs1 rfin gate_s1 pad_in vss sg13_lv_nmos w=80u l=0.13u ng=10 rfmode=1 ; 7.6 ohm on, 36 fF at the port when open
xs2 rfout gate_s2 pad_out vss sg13_lv_nmos w=80u l=0.13u ng=10 rfmode=1 ; as xs1, even ng puts the smaller diffusion at the port

* attenuator pad
xrsh1 pad_in vss vss rppd w=2u l=3.2u ; 450 ohm matches the pad to the switch resistance
xrser pad_in pad_mid vss rppd w=20u l=0.5u m=4 ; 2.5 ohm, small because the switches carry most of the series loss
xrsh2 pad_out vss vss rppd w=2u l=3.2u ; as xrsh1

* one coupling mim only, a second costs about 1 dB of s11
xcc pad_mid pad_out vss cap_rfcmim w=75u l=75u ; 8.4 pF, the largest modelled size, about 3 ohm at 5.5 GHz

* shunt switches
xs3 pad_in gate_s3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 ; 165 ohm on still gives 50 dB of off isolation
xs4 pad_out gate_s4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 ; as xs3

* bleeds
xrb1 rfin vss vss rppd w=0.5u l=28u ; 14 kohm, 0.02 dB across 50 ohm
xrb2 rfout vss vss rppd w=0.5u l=28u ; as xrb1
.ends lna_atten
