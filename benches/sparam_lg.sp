lna s-parameters in low gain

.include ../cells/coil.sp
.include ../cells/lna.sp

.param vdd=2.5 vdd_lv=1.2
.param iref_current=0.25m

xdut rfin rfout iref core_on byp_on 0 vdd vdd_lv 0 lna

.include supplies.sp

* mode pins through 1 kohm
vcore core_source 0 0
vbypass bypass_source 0 {vdd_lv}
rcore core_source core_on 1k
rbypass bypass_source byp_on 1k

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* wrs2p needs the reference of the file it writes
.csparam Rbase=50

.control
sp lin 15 5.15g 5.85g
wrs2p band.s2p
sp lin 200 0.1g 20g
wrs2p wide.s2p
.endc

.end
