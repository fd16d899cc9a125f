* supplies through the allowed 0.5 nH of route, and the reference current
vsupply supply 0 {vdd}
.include route.sp
vlow vdd_lv 0 {vdd_lv}
ireference 0 iref {iref_current}
