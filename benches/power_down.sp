lna power-down and supply ramps, with lna_ctrl on the kit's standard cells

.include ../cells/coil.sp
.include ../cells/lna.sp
.include reference_source.sp

.param vdd=2.5 vdd_lv=1.2

* zero-volt probes split each supply pin's current from the rest of the bench
xdut rfin rfout iref_pin core_on byp_on pd vdd_pin vdd_lv_pin 0 lna
vprobe_vdd vdd vdd_pin 0
vprobe_lv vdd_lv vdd_lv_pin 0
vprobe_iref iref iref_pin 0

* the standard cells sit on vdd_lv alone and their inputs are driven to vdd_lv, so every node of theirs
* stays between 0 V and the corner's vdd_lv, at most 1.32 V, and their devices are left out of the list
xlogic clk rst_n pd en gain_sel core_on byp_on ready vdd_lv_logic 0 lna_ctrl
vprobe_logic vdd_lv vdd_lv_logic 0

* soc reference on the soc's side of the route, so its own diode current stays out of the probes
xreference iref supply 0 reference_source

* supplies through the route of supplies.sp
.include route.sp

* supply ramps of 200 ns: vdd up at 50 ns, vdd_lv up at 450 ns and down at 1100 ns with vdd staying
* the reverse order runs in power_down_lv_first.sp, since a vdd ramp down here, with the logic
* unpowered, stalled the solver at -40 C
vsupply supply 0 pwl(0 0 50n 0 250n {vdd})
vlow vdd_lv 0 pwl(0 0 450n 0 650n {vdd_lv} 1100n {vdd_lv} 1300n 0)

* controller pins through 100 ohm, each falling with vdd_lv; en and gain_sel request high gain as vdd_lv rises
* reset is held through the ramp up; pd rises at 825 ns and reset is released at 850 ns, under pd, which
* wins, so that the power-down state is held against a released reset
* clk runs five periods in each power-down state, pd high with both supplies up and then vdd_lv removed,
* and stops in between and during the ramps, since every edge costs a solve of the whole logic; the second
* state is read 200 ns after vdd_lv is gone, since the logic's rail current still decays 50 ns after
vclock_first clock_source clock_middle pulse(0 {vdd_lv} 927.5n 200p 200p 12.3n 25n 5)
vclock_second clock_middle 0 pulse(0 {vdd_lv} 1477.5n 200p 200p 12.3n 25n 6)
vreset reset_source 0 pwl(0 0 850n 0 851n {vdd_lv} 1100n {vdd_lv} 1300n 0)
vpd pd_source 0 pwl(0 0 825n 0 826n {vdd_lv} 1100n {vdd_lv} 1300n 0)
venable enable_source 0 pwl(0 0 450n 0 650n {vdd_lv} 1100n {vdd_lv} 1300n 0)
rclock clock_source clk 100
rreset reset_source rst_n 100
rpd pd_source pd 100
renable enable_source en 100
rgain enable_source gain_sel 100

rsource rfin 0 50
rload rfout 0 50

* reltol=1e-4 with 2 ns steps, the fastest setting that ran through at most corners; power_down.py runs the
* deck again with other settings where the step collapses (doc/design_notes.rst)
* rshunt puts 1 pS on every node, so that KLU finds the extracted core's operating point, which it
* read as singular at 2.75 V after the cascode divider was added; at most 2.75 pA a node
.options method=gear reltol=1e-4 klu rshunt=1e12

.control
set filetype=binary
tran 100p 1610n 0 2n
write power_down.raw
.endc

.end
