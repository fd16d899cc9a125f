lna wake-up from power-down under lna_ctrl, high gain requested

.include ../cells/coil.sp
.include ../cells/lna.sp
.include reference_source.sp

.param vdd=2.5 vdd_lv=1.2
.param tone_frequency=5.5g

* -30 dBm available from 50 ohm
.param tone_peak=20m

xdut rfin rfout iref core_on byp_on pd vdd vdd_lv 0 lna

* supplies, and the soc's reference with its compliance to vdd, since s_ref opens in power-down
vsupply supply 0 {vdd}
.include route.sp
vlow vdd_lv 0 {vdd_lv}
xreference iref supply 0 reference_source

* rf source and load
* pd falls at 110 ns, the first clock edge after it is at 127.5 ns and READY rises on the sixteenth, near
* 502.6 ns; the tone is on around that edge and again 300 ns later, where the gain has settled, and
* wake.py checks that READY rises inside the first burst
vburst burst 0 pwl(0 0 491n 0 492n 1 526n 1 527n 0 791n 0 792n 1 826n 1 827n 0)
btone tone 0 v={tone_peak}*sin(6.283185307*{tone_frequency}*time)*v(burst)
rsource tone rfin 50
rload rfout 0 50

* controller pins
* reset is released while pd holds the ip down, and en and gain_sel ask for high gain throughout
vclock clock_source 0 pulse(0 {vdd_lv} 2.5n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 15n 0 15.1n {vdd_lv})
vpower_down power_down_source 0 pwl(0 {vdd_lv} 110n {vdd_lv} 110.1n 0)
venable enable_source 0 {vdd_lv}
rclock clock_source clk 100
rreset reset_source rst_n 100
rpower_down power_down_source pd 100
renable enable_source en 100
rgain enable_source gain_sel 100

* controller
apins [clk rst_n pd en gain_sel] [clk_d rst_n_d pd_d en_d gain_sel_d] pin_input
actrl [clk_d rst_n_d pd_d en_d gain_sel_d] [core_on_d byp_on_d ready_d] lna_ctrl_logic
acontrols [core_on_d byp_on_d ready_d] [core_on byp_on ready] control_output

.model pin_input adc_bridge(in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=10p fall_delay=10p)
.model control_output dac_bridge(out_low=0 out_high={vdd_lv} out_undef={vdd_lv/2} t_rise=100p t_fall=100p)
.model lna_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_ctrl.vvp"] delay=100p

* rshunt puts 100 pS on every node and gmin 1 nS across every junction, so that KLU finds the operating
* point, which it read as singular after the cascode divider was added (vce_hg at tt and 2.75 V and modes at
* ss_hot, extracted; low gain at ff_hot on the schematic); neither moves a signal figure
.options klu rshunt=1e10 gmin=1e-9

.control
save v(tone) v(rfout) v(ready) v(pd) v(vdd_lv) v(iref)
tran 10p 830n 0 1n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(tone) v(rfout) v(ready) v(pd) v(vdd_lv) v(iref)
.endc

.end
