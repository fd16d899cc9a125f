lna q1 collector-emitter voltage and compression at -22 dBm, high gain

.include ../cells/coil.sp
.include ../cells/lna.sp

.param vdd=2.75 vdd_lv=1.2
.param iref_current=0.5m
.param tone_frequency=5.5g

* -22 dBm and -40 dBm available from 50 ohm
.param large_peak=0.05024
.param small_peak=0.006325
.param tone_peak=large_peak

xdut rfin rfout iref core_on byp_on vdd vdd_lv 0 lna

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

bvce vce 0 v=v(xdut.xcore.xamp.col)-v(xdut.emit)

.options method=gear reltol=1e-4

* the window starts after 3 ns, when the bias has taken up the tone's rectified current
.control
save v(tone) v(rfout) v(vce)
tran 2p 6n 0 2p
meas tran vce_dc_v avg v(vce) from=3n to=6n
meas tran vce_peak_v max v(vce) from=3n to=6n
set wr_singlescale
set wr_vecnames
wrdata large.txt v(tone) v(rfout)
alterparam tone_peak=small_peak
reset
save v(tone) v(rfout)
tran 2p 6n 0 2p
wrdata small.txt v(tone) v(rfout)
.endc

.end
