* supplies through the allowed 0.5 nH of route, and the reference current
vsupply supply 0 {vdd}
rroute supply route 0.2
lroute route vdd 0.5n
vlow vdd_lv 0 {vdd_lv}
ireference 0 iref {iref_current}
