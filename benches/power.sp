lna supply power and q1 collector current in high gain

.include ../cells/coil.sp
.include ../cells/lna.sp

.param vdd=2.5 vdd_lv=1.2
.param iref_current=0.25m

xdut rfin rfout iref core_on byp_on 0 vdd vdd_lv 0 lna

.include supplies.sp

* mode pins through 1 kohm, sources included in the power
vcore core_source 0 {vdd_lv}
vbypass bypass_source 0 0
rcore core_source core_on 1k
rbypass bypass_source byp_on 1k

rsource rfin 0 50
rload rfout 0 50

* idle current from a transient, since a failed operating point would pass silently
.save i(vsupply) i(vlow) i(vcore) v(iref) i(l.xdut.xlt.l1)
.tran 10p 20n
.meas tran supply_a avg i(vsupply) from=10n to=20n
.meas tran low_a avg i(vlow) from=10n to=20n
.meas tran core_pin_a avg i(vcore) from=10n to=20n
.meas tran iref_v avg v(iref) from=10n to=20n
.meas tran tank_a avg i(l.xdut.xlt.l1) from=10n to=20n
.meas tran power_mw param='1000*(iref_v*iref_current - supply_a*vdd - (low_a + core_pin_a)*vdd_lv)'
.meas tran ic_ma param='-1000*tank_a'

.end
