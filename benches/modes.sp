lna modes under lna_ctrl: high gain, low gain and off after reset

.include ../cells/coil.sp
.include ../cells/lna.sp

.param vdd=2.5 vdd_lv=1.2
.param iref_current=0.25m
.param tone_frequency=5.5g

* -30 dBm available from 50 ohm
.param tone_peak=20m

xdut rfin rfout iref core_on byp_on 0 vdd vdd_lv 0 lna

.include supplies.sp

* rf source and load
* READY rises near 327.7, 652.7 and 977.7 ns and each window lasts 20 ns, so the tone is on only
* from 10 ns before to 10 ns after each window, and the transient takes long steps between them;
* modes.py checks that the tone is whole in each window
vburst burst 0 pwl(0 0 318n 0 319n 1 358n 1 359n 0 643n 0 644n 1 683n 1 684n 0 968n 0 969n 1)
btone tone 0 v={tone_peak}*sin(6.283185307*{tone_frequency}*time)*v(burst)
rsource tone rfin 50
rload rfout 0 50

* controller pins
* high gain is written while reset is held, and each later write follows the
* READY window of the mode before, so the three modes and their READY fit in 1 us
vclock clock_source 0 pulse(0 {vdd_lv} 2.5n 100p 100p 12.4n 25n)
vreset reset_source 0 pwl(0 0 15n 0 15.1n {vdd_lv})
venable enable_source 0 pwl(0 0 1n 0 1.1n {vdd_lv} 665n {vdd_lv} 665.1n 0)
vgain gain_source 0 pwl(0 0 1n 0 1.1n {vdd_lv} 340n {vdd_lv} 340.1n 0)
rclock clock_source clk 100
rreset reset_source rst_n 100
renable enable_source en 100
rgain gain_source gain_sel 100
vpower_down power_down_source 0 0
rpower_down power_down_source pd 100

* controller
apins [clk rst_n pd en gain_sel] [clk_d rst_n_d pd_d en_d gain_sel_d] pin_input
actrl [clk_d rst_n_d pd_d en_d gain_sel_d] [core_on_d byp_on_d ready_d] lna_ctrl_logic
acontrols [core_on_d byp_on_d ready_d] [core_on byp_on ready] control_output

.model pin_input adc_bridge(in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=10p fall_delay=10p)
.model control_output dac_bridge(out_low=0 out_high={vdd_lv} out_undef={vdd_lv/2} t_rise=100p t_fall=100p)

* give the outputs a flip-flop's clock-to-output delay in place of the 1 ns default
.model lna_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_ctrl.vvp"] delay=100p

* rshunt puts 100 pS on every node and gmin 1 nS across every junction, so that KLU finds the operating
* point, which it read as singular after the cascode divider was added (vce_hg at tt and 2.75 V and modes at
* ss_hot, extracted; low gain at ff_hot on the schematic); neither moves a signal figure
.options klu rshunt=1e10 gmin=1e-9

.control
save v(tone) v(rfout) v(ready) v(core_on) v(byp_on) v(vdd_lv) v(xdut.xcore.tap)
* the solver's error control sets the steps inside the bursts; a 1 ns limit between them gave the same
* figures as 50 ps at tt on the extracted core (gains within 0.002 dB) in 179 s against 287 s
tran 10p 1002n 0 1n
set wr_singlescale
set wr_vecnames
wrdata modes.txt v(tone) v(rfout) v(ready) v(core_on) v(byp_on) v(vdd_lv) v(xdut.xcore.tap)
.endc

.end
