lna supply ramps with vdd_lv before vdd, with lna_ctrl on the kit's standard cells

.include ../cells/coil.sp
.include ../cells/lna.sp
.include reference_source.sp

.param vdd=2.5 vdd_lv=1.2

* probes, logic and reference as in power_down.sp
xdut rfin rfout iref_pin core_on byp_on pd vdd_pin vdd_lv_pin 0 lna
vprobe_vdd vdd vdd_pin 0
vprobe_lv vdd_lv vdd_lv_pin 0
vprobe_iref iref iref_pin 0

xlogic clk rst_n pd en gain_sel core_on byp_on ready vdd_lv_logic 0 lna_ctrl
vprobe_logic vdd_lv vdd_lv_logic 0

xreference iref supply 0 reference_source

.include route.sp

* vdd_lv up at 50 ns and vdd up at 350 ns, 200 ns ramps, with reset held and clk stopped
vsupply supply 0 pwl(0 0 350n 0 550n {vdd})
vlow vdd_lv 0 pwl(0 0 50n 0 250n {vdd_lv})

vclock clock_source 0 0
vreset reset_source 0 0
vpd pd_source 0 0
venable enable_source 0 pwl(0 0 50n 0 250n {vdd_lv})
rclock clock_source clk 100
rreset reset_source rst_n 100
rpd pd_source pd 100
renable enable_source en 100
rgain enable_source gain_sel 100

rsource rfin 0 50
rload rfout 0 50

* rshunt puts 1 pS on every node, so that KLU finds the extracted core's operating point, which it
* read as singular at 2.75 V after the cascode divider was added; at most 2.75 pA a node
.options method=gear reltol=1e-4 klu rshunt=1e12

.control
set filetype=binary
tran 100p 850n 0 2n
write power_down_lv_first.raw
.endc

.end
