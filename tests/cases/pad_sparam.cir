6 dB pi pad between 50 ohm ports, S-parameters
.include pad.sp
.options sparse

v1 in 0 dc 0 ac 1 portnum 1 z0=50
v2 out 0 dc 0 ac 0 portnum 2 z0=50
xpad in out pad loss_db=6

* wrs2p fails without Rbase, the reference of the written file
.csparam Rbase=50

.control
sp lin 15 5.15g 5.85g
wrs2p band.s2p
sp lin 200 0.1g 20g
wrs2p wide.s2p
.endc
.end
