lna overdrive, +5 dBm available at 5.5 GHz into rfin in one mode

.include ../cells/coil.sp
.include ../cells/lna.sp
.include reference_source.sp

.param vdd=2.5 vdd_lv=1.2
.param tone_frequency=5.5g

* +5 dBm available from 50 ohm
.param tone_peak=1.125

* mode, given per run: supplies up (1) or at 0 V (0), and each pin high (1) or low (0)
.param supplies_on=1 core_level=1 bypass_level=0 pd_level=0

xdut rfin rfout iref core_on byp_on pd vdd vdd_lv 0 lna
xreference iref supply 0 reference_source

* supplies through the route of supplies.sp
.include route.sp
vsupply supply 0 {vdd*supplies_on}
vlow vdd_lv 0 {vdd_lv*supplies_on}

* mode pins through 1 kohm
vcore core_source 0 {vdd_lv*supplies_on*core_level}
vbypass bypass_source 0 {vdd_lv*supplies_on*bypass_level}
vpd pd_source 0 {vdd_lv*supplies_on*pd_level}
rcore core_source core_on 1k
rbypass bypass_source byp_on 1k
rpd pd_source pd 1k

vtone tone 0 dc 0 sin(0 {tone_peak} {tone_frequency})
rsource tone rfin 50
rload rfout 0 50

* rshunt puts 100 pS on every node and gmin 1 nS across every junction, so that KLU finds the operating
* point, which it read as singular after the cascode divider was added (vce_hg at tt and 2.75 V and modes at
* ss_hot, extracted; low gain at ff_hot on the schematic); neither moves a signal figure
.options method=gear reltol=1e-4 klu rshunt=1e10 gmin=1e-9

* the tone's rectified base current moves the bias with the time constant of rb against cin, so the
* device voltages are read from 30 to 35 ns, and nothing before 30 ns is stored
.control
set filetype=binary
tran 2p 35n 30n 4p
write overdrive.raw
.endc

.end
