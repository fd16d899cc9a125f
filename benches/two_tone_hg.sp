lna tones at 5.4, 5.5 and 5.6 GHz, high gain

.include ../cells/coil.sp
.include ../cells/lna.sp

.param vdd=2.5 vdd_lv=1.2
.param iref_current=0.25m

* per-tone peaks: -40 dBm for the small-signal gains, -26 dBm for the two-tone products
.param small_peak=0.006325
.param large_peak=0.03170
.param low_peak=small_peak middle_peak=small_peak high_peak=small_peak

xdut rfin rfout iref core_on byp_on 0 vdd vdd_lv 0 lna

.include supplies.sp

* mode pins through 1 kohm
vcore core_source 0 {vdd_lv}
vbypass bypass_source 0 0
rcore core_source core_on 1k
rbypass bypass_source byp_on 1k

* tones in series behind 50 ohm into 50 ohm
vtone_low tone_low 0 dc 0 sin(0 {low_peak} 5.4g)
vtone_middle tone_middle tone_low dc 0 sin(0 {middle_peak} 5.5g)
vtone_high tone tone_middle dc 0 sin(0 {high_peak} 5.6g)
rsource tone rfin 50
rload rfout 0 50

* gear at a 5 ps limit put the products 10 dB high at tt; trapezoidal steps of 4 ps agree within
* 0.35 dB with gear at 2.5 ps and take 5.6 minutes against 7.2
* rshunt puts 100 pS on every node and gmin 1 nS across every junction, so that KLU finds the operating
* point, which it read as singular after the cascode divider was added (vce_hg at tt and 2.75 V and modes at
* ss_hot, extracted; low gain at ff_hot on the schematic); neither moves a signal figure
.options method=trap reltol=1e-4 klu rshunt=1e10 gmin=1e-9

* every tone is a multiple of 100 MHz, so a 10 ns window holds whole periods of each
* the two-tone run is read over 30 to 35 ns, about three base-bias time constants after the tones start
.control
set wr_singlescale
set wr_vecnames
* ngspice -D small_only or -D large_only runs one of the two parts, so that both can run at once
if $?large_only = 0
  save v(tone) v(rfout)
  tran 2p 12n 0 4p
  wrdata small.txt v(tone) v(rfout)
end
if $?small_only = 0
  alterparam low_peak=large_peak
  alterparam middle_peak=0
  alterparam high_peak=large_peak
  reset
  save v(tone) v(rfout)
  tran 2p 35n 0 4p
  wrdata large.txt v(tone) v(rfout)
end
.endc

.end
