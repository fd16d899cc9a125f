lna q1 collector-emitter voltage and compression at -22 dBm, high gain

.include ../cells/coil.sp
.include ../cells/lna.sp

.param vdd=2.75 vdd_lv=1.2
.param iref_current=0.25m
.param tone_frequency=5.5g

* -22 dBm and -40 dBm available from 50 ohm
.param large_peak=0.05024
.param small_peak=0.006325
.param tone_peak=large_peak

xdut rfin rfout iref core_on byp_on 0 vdd vdd_lv 0 lna

.include supplies.sp

* mode pins through 1 kohm
vcore core_source 0 {vdd_lv}
vbypass bypass_source 0 0
rcore core_source core_on 1k
rbypass bypass_source byp_on 1k

* tone through 50 ohm into 50 ohm
vtone tone 0 dc 0 sin(0 {tone_peak} {tone_frequency})
rsource tone rfin 50
rload rfout 0 50

bvce vce 0 v=v(xdut.xcore.col)-v(xdut.emit)

* the sparse solver, since KLU lost this deck's operating point at tt and 2.75 V on the extracted core after
* the cascode divider was added, even with 100 pS on every node and gmin at 1 nS; rshunt and gmin stay as in
* the other signal decks
.options method=gear reltol=1e-4 sparse rshunt=1e10 gmin=1e-9

* the tone's rectified base current lowers vbe through rb, with the time constant of rb against cin
* (near 10 ns at tt and 11 ns at ss_cold), so the -22 dBm figures are read over 30 to 40 ns, after about
* three of them; the droop left then is a few percent of the whole
* at -40 dBm the bias moves by microvolts, so the reference gain is read over 5 to 10 ns
.control
save v(tone) v(rfout) v(vce)
tran 2p 40n 0 4p
meas tran vce_dc_v avg v(vce) from=30n to=40n
meas tran vce_peak_v max v(vce) from=30n to=40n
set wr_singlescale
set wr_vecnames
wrdata large.txt v(tone) v(rfout)
alterparam tone_peak=small_peak
reset
save v(tone) v(rfout)
tran 2p 10n 0 4p
wrdata small.txt v(tone) v(rfout)
.endc

.end
