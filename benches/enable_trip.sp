lna vdd_lv trip points of the bias enable and of s_ref's control

.include ../cells/coil.sp
.include ../cells/lna.sp
.include reference_source.sp

.param vdd=2.5 vdd_lv=1.2

xdut rfin rfout iref core_on 0 0 vdd vdd_lv 0 lna

vsupply supply 0 {vdd}
rroute supply route 0.2
lroute route vdd 0.5n
xreference iref supply 0 reference_source

* vdd_lv from 0 V to its corner value over 2 us, core_on tied to it and pd low
* each trip must fall inside the ramp, so a trip above the corner's vdd_lv fails the run
vlow vdd_lv 0 pwl(0 0 0.2u 0 2.2u {vdd_lv})
rcore vdd_lv core_on 1k

rsource rfin 0 50
rload rfout 0 50

.options method=gear reltol=1e-4

.control
save v(supply) v(vdd_lv) v(xdut.xcore.en) v(xdut.xcore.ref_on)
tran 2n 2.2u 0 2n
let half_supply = v(supply)/2
meas tran enable_trip_v find v(vdd_lv) when v(xdut.xcore.en)=half_supply rise=1
meas tran reference_trip_v find v(vdd_lv) when v(xdut.xcore.ref_on)=half_supply rise=1
* a failed measure leaves its vector undefined, and this line then stops the run with an error
let trips = enable_trip_v + reference_trip_v
.endc

.end
