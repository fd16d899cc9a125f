lna noise figure in high gain

.include ../cells/coil.sp
.include ../cells/lna.sp

.param vdd=2.5 vdd_lv=1.2
.param iref_current=0.25m

xdut rfin rfout iref core_on byp_on 0 vdd vdd_lv 0 lna

.include supplies.sp

* mode pins through 1 kohm
vcore core_source 0 {vdd_lv}
vbypass bypass_source 0 0
rcore core_source core_on 1k
rbypass bypass_source byp_on 1k

* source and load are noiseless
* the noise code adds the source's share at 290 K, so the figure holds at every corner temperature
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.options sparse

.control
noise v(rfout) vsource lin 15 5.15g 5.85g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
