Design notes
============

Failures met while the design was built, each with its cause and fix. Figures are from scratch runs made while
designing and not kept (``signoff sim`` of one bench), at the typical corner unless another corner is named, on
the schematic unless the extracted core is named.

Switch gates tied to their drivers
----------------------------------

The first lna_amp drove the gates of S_in (200 um) and S_hg (100 um) straight from the inverter outputs.
The high-gain S21 peaked near 6 dB where 15 dB was expected, and a probe of the power flow showed about
two thirds of the tank's power lost before RFOUT. The gate capacitance of each closed switch coupled the
RF on its channel into the low-impedance driver. A 10 kohm rppd now sits between the driver and each gate,
so the gate follows the channel at RF, and the same rule is used in lna_atten (20 kohm). The gate time
constant stays near 2 to 4 ns, short against the 25 ns clock.

Emitter count against gain
--------------------------

The 64 emitters that give Ropt = 50 ohm without Cbe load the sg13_hv cascode with twice the collector
capacitance, whose Miller share lowers the effective fT and the gain, and the stage's NFmin rises to
0.99 dB. Q1 uses 32 emitters with Cbe = 0.15 pF, which gives Ropt = 53 ohm at a lower NFmin (doc/sizing.rst).

Supply route resonance
----------------------

With 10 pF of decoupling at the supply end of Lt and the allowed 0.5 nH of supply route, the route and the
decoupling resonate near 2.2 GHz in series with the tank. The high-gain S21 then peaked at 18.8 dB near
2.2 GHz, above the in-band 15 dB, although K stayed above 1. A second 20 pF MIM through 20 ohm of rppd damps
the resonance at a cost of 0.27 dB of in-band S21. The highest S21 outside 4.5 to 7 GHz was then 8.1 dB
near 2 GHz on the first cut. With the 2.1 nH tank the highest S21 between 0.5 and 4.5 GHz is 13.1 dB
(``make review-cases``, schematic), and Rollett K stays above 3.8 at every corner.

Bias left on in off mode
------------------------

With a 1 mA reference the disable shunt on the replica node (hv NMOS, 10 um) could not sink IREF from a
gate at VDD_LV, so Q1 drew 4.9 mA in off mode and the off gain was only -26 dB. At ss_cold and ss_hot the
modes bench stopped on its first time step in the stack's copy transistor, after the HBT model's self-heating
node reported NaN, because the half-on mirror started from a saturated state. The reference was then 0.5 mA (I_C/8)
with a 40 um shunt, so off mode held every HBT off at every corner and the modes bench ran at all five. The
reference is now 0.25 mA and the shunt 20 um, in the same proportion.

Attenuator order
----------------

The first attenuator put the coupling MIMs ahead of S1 and S2. With that order the MIM bottom plate and the switch
junctions sit on RFIN and RFOUT, and each port saw 59 fF in high gain, at the edge of what the high-gain
match can absorb. S1 and S2 now sit at the ports with one 8.4 pF cap_rfcmim in the middle of the pad, which
gives 42 fF at each port. Both plates sit at 0 V in every mode, so the MIM needs no recovery time after
BYP_ON. A textbook 3 dB pi pad behind the switches gave -5.3 dB, because the switch resistance adds in
series, so the switches now form most of the series arm.

Noise source temperature
------------------------

A source resistor held at 290 K by dtemp needs the corner temperature written into the deck, and ngspice's
``temper`` gives no usable value in an instance parameter (the source then made no noise at all). The
noise bench uses a noiseless source resistor and load, and the noise code adds the source's 290 K share.
Both routes are tested on a matched pad at 85 C (tests/test_pad.py).

Logic in d_cosim
----------------

rst_n held low from time zero is no edge to Icarus, so the controller's outputs stayed unknown. The modes
bench holds reset across one clock edge. With d_cosim's default 1 ns output delay a run stopped with
"timestep too small" at a clock edge, which a 100 ps delay removed.

Compression read before the base bias settles
---------------------------------------------

The first vce_hg and sizing runs read the tone over 3 to 6 ns after it started. Under a large tone the
rectified base current of Q1 flows through Rb and lowers VBE, and Cin holds the base side of Rb, so the bias
falls with a time constant of Rb times Cin (25 ns with 6 kohm). Compression and P1dB read early were about
3 dB optimistic. Rb is now 3 kohm, which halves both the time constant (11 ns at tt and 13 ns at ss_cold
from ``make sizing``) and the VBE drop, for about 0.04 dB of NF. vce_hg, ``make sizing`` and
``make compression`` read every large tone over 70 to 80 ns, after five time constants at the slowest corner.

Replica follower
----------------

To cut the bias power the replica was first taken to one emitter (1/32 of I_C) with an npn follower between
the replica's collector and Rb to carry Q1's base current. I_C fell to 3.26 mA at tt and 2.8 mA at ff_cold.
The follower lifted the replica's collector by one VBE, to 1.57 V against Q1's 0.8 V, and self-heating and
the Early effect then gave the replica 18% more current per emitter than Q1 at the same VBE. Without the
follower the one-emitter replica lost Q1's base current instead, and I_C fell 10% at ss_hot. The replica is
now two emitters (1/16 of I_C) with its collector at one VBE, as Q1's is, and the copy that feeds the Vcas
stack is one emitter. I_C is 3.92 mA at tt and 3.81 mA at ss_hot, and the power at tt falls from 12.4 to
10.5 mW.

RF model on the switches and the cascode
----------------------------------------

S_in, S_hg and M2 first used the plain MOS model. With rfmode=1, which adds the gate and substrate networks,
the high-gain S21 fell 0.7 dB, NF rose 0.4 dB and S11 rose 1.7 dB on the schematic, and ss_hot fell to
10.6 dB. The tank was retuned for gain (next note). The extracted core simulates the RF devices finger by
finger and gives less loss than the schematic, so the schematic figures are the pessimistic ones.

Tank retuned for the corners and the drawn wiring
-------------------------------------------------

At 1.2 nH the tank's parallel loss is 500 ohm, and the tap loads it to a Q near 3. A larger Lt at the same
loaded Q raises the load resistance, so S21 rises at every corner while the band's sensitivity to the
capacitor corners stays. Lt is now 2.1 nH, with C1 and C2 near 0.45 pF, and Le went from 0.133 to 0.16 nH
(Lb from 1.77 to 1.6 nH), which gave 1.5 dB of S11 margin for 0.3 dB of gain. The tap was first sized for
60 fF of estimated tank wiring. The extracted core has about 35 fF on the tank and 33 fF on the tap, and its
high-gain S21 peaked at 6.1 GHz at tt. C1 and C2 were then retuned on the extracted core, to 17 and 19 um
squares, which moved the worst high-gain S21 from 13.2 to 14.8 dB (ss_hot, extracted).

A reference current proportional to absolute temperature was tried on the schematic before the retune. It
raised S21 at ss_hot by 0.5 dB and lowered it at ss_cold by 1.2 dB, because most of the gain's fall with
temperature comes from the HBT's fT and the switches' resistance rather than from gm. IREF stays fixed, and
the fall is carried as margin.

Collector without a DC path
---------------------------

The modes bench on the extracted core had not finished after 20 minutes at tt, where the schematic takes
21 s. In low gain and off, Q1 and M2 are both off and Q1's collector had no DC path. On the extracted core,
where that net couples to the tank, the bias and the tap, the solver then crawled through the low-gain
interval with no tone present (0 to 560 ns took more than 6 minutes, against 73 s up to 450 ns). A 48 kohm
rppd from the collector to VSS, which draws 17 uA in high gain, holds the node at 0 V, and the whole run
takes 2.6 minutes. The node also floated at power-up before.

Transient benches on the extracted core
---------------------------------------

The extracted core carries each RF transistor finger by finger (124 fingers against 7 instances in the
schematic) and about 400 wiring capacitors, so a timepoint costs about ten times more than on the schematic.
vce_hg took 7 minutes at tt and a 1 us modes run would have taken far longer with the tone on throughout.
The modes bench now gates its tone on for 10 ns either side of each 20 ns READY window, and checks that the
tone is whole in each window, so the solver takes long steps between them. vce_hg reads its -40 dBm
reference over 5 to 10 ns, since that tone moves the bias by microvolts, and both transient benches use KLU.
At tt on the extracted core vce_hg took 2.6 minutes and modes 2.6 minutes when they were first run so.
With the RF switch model and the off mode's READY read, modes took 4.8 minutes alone at tt
(``signoff sim signoff/lna.toml modes --corner tt``, 2026-12-20), most of it in 50 ps steps between the
bursts, where nothing moves but the clock. Its step limit is now 1 ns: the same run took 3.0 minutes with
every figure unchanged (gains within 0.002 dB, READY in all three windows), and at ss_cold 4.1 minutes with
the gains of the CI run of commit 4c68598 within 0.001 dB.

vce_hg, like ``make compression``, integrates with gear at a 4 ps limit, the method that put the two-tone
products 10 dB high at 5 ps (next section). Its figures do not depend on the small products: the deck of the
signoff run at tt (vdd 2.75 V, extracted core) rerun with trapezoidal steps gave a small-signal gain of 17.72
against 17.73 dB, compression at -22 dBm of 0.087 against 0.078 dB, VCE 0.7910 against 0.7911 V mean and
0.9153 against 0.9150 V peak (``signoff sim signoff/lna.toml vce_hg --corner tt`` and its run.sp with
method=trap, 2026-12-20). The deck keeps gear.

Two-tone runs of the model bench
--------------------------------

The first high-gain two-tone deck drove -20 dBm a tone and ran 80 ns, to read the products after the base
bias settles. On the extracted core at tt it had not finished after 9 minutes, because the solver cut its
steps below the 5 ps limit to hold the larger swing. At -26 dBm a tone, which still moves the tones' gain by
more than the 0.01 dB the sign of c3 needs, and with a 5 ns read window (tones 200 MHz apart), the run takes
5.6 minutes. In low gain Q1 draws no current, and each timepoint costs as much as in high gain, so the
low-gain runs are kept short (12 and 7 ns, about 1.5 minutes). The bench took about 8 CPU minutes a corner,
twice the plan's estimate, and its decks ran one after the other, so that a corner took 5.1 minutes at tt
(``signoff sim signoff/lna.toml model --corner tt`` on commit f513270, 2026-12-20) and the planted fault on the
model, which signoff runs at the five corners two at a time, took most of the 1012 s of the faults in the CI
run of commit 88a0609. The bench now runs its eight transistor runs side by side (doc/model.rst): 2.9 minutes
a corner at tt with the same figures (the same command on commit 2449fcb), and the faults took 595 and 642 s
in the CI runs of commits d4b60d9 and f453afe. A larger step limit does not help: the high-gain two-tone deck
of that tt run, rerun with ``-D large_only`` and its limit raised to 6 or 8 ps, took as long as at 4 ps (223
and 243 s against 245 s, the three runs at once), since the error control, not the limit, sets its steps.

Circuit fault on the model
--------------------------

The circuit fault must move a figure of the model out of its limit. Every cell inside lna_core is simulated
from its extraction, so a patch to its schematic alone changes nothing in signoff/lna.toml, and the fault
patches cells/lna.sp, which places the coils. The model's rows hold wide margins against the slips tried
there. Le at a tenth of its value left the transistors' IIP3 within 0.2 dB (tt, extracted), and the tap
capacitors at the wrong size moved S21 while the fit followed within 0.05 dB at 5.5 GHz (ss_cold, schematic).
The tank coil returned to VDD_LV instead of VDD leaves the cascode almost no drain headroom. With the
converged two-tone decks it moves the model's input P1dB from -10.7 to -22.05 dBm at tt, 0.05 dB past the
limit, and to -23.8 dBm at ff_cold, while ss_cold, ss_hot and ff_hot stay above the limit (-21.5, -20.0
and -22.0 dBm, CI run of commit 88a0609). The fault is caught at two corners, one of them with little to
spare. A slip inside the core with a larger effect would need a patch to the layout script as well.

Two-tone products not converged
-------------------------------

The first model bench read the third-order products with gear integration at a 5 ps step limit. Its high-gain
products at tt lay 10 dB above those of the same deck at a 2.5 ps limit (-40.7 against -50.6 dBc), so the
fitted c3 was three times too large and the model's P1dB sat 5 dB below the transistors'. Gear at a
1e-5 relative tolerance gave -48.7 dBc and trapezoidal steps at 5 ps -48.9 dBc, and trapezoidal steps at 4 ps
-50.9 dBc, within 0.35 dB of the reference, in 5.6 minutes against 7.2. Both two-tone decks now use
trapezoidal steps, 4 ps in high gain and 5 ps in low gain, where the pad's products agreed within 0.3 dB at
every setting. The model's high-gain P1dB at tt then moved from -16.1 to -10.7 dBm, against -10.8 dBm on
transistors. With the converged products the tones' gain at ff_cold and ff_hot moved by less than the fit
resolves, and c3 there takes the compressive sign (doc/model.rst). The circuit fault, chosen on the first
decks, was caught there by a small-signal S21 that the coarse steps had also put 0.2 dB low, and it is now
held on the P1dB row instead.

A sweep killed by a time-out
----------------------------

The first ``make sweeps`` stopped when one high-gain transistor point at -7 dBm ran past the 20 minutes that
the sizing scripts allowed each ngspice run, while the machine ran three other jobs. The sizing scripts no
longer time their runs, so a slow run only delays the sweep.

Power-down and the limits in every state
----------------------------------------

The notes below come from the work on the power-down mode, the wake-up and the repairs of the review's
rows 20 to 34 (doc/design_review.rst). Unless a note says otherwise, figures are from ``signoff sim
signoff/lna.toml BENCH --corner tt`` on the tree of this change, schematic or extracted as named.

A faster base bias that lifts the gain under a tone
--------------------------------------------------

The base bias settled with Rb (3 kohm) against Cin (4 pF), about 12 ns at tt and 15 ns at ss_cold. Rb at
1.5 kohm with Cin at 3 pF brought it to 4.8 ns at tt and 5.4 ns at ss_cold for 0.05 to 0.06 dB of NF, and the
long transients were cut to match. Over the five corners the model bench then found the high-gain gain of the
two-tone run at -26 dBm a tone 0.02 to 0.05 dB above the small-signal gain at ff_cold and ff_hot (extracted):
with half the resistance in the base lead, the rise of Q1's mean current under the tones outweighs the drop
that the larger base current makes across Rb, and at the fast corners, where the stage compresses least at
that level, the gain goes up. The cubic fitted to it then has the expanding sign, the model never reaches
1 dB of compression, and the model rows p1db_hg, p1db_lg, model_s21 and iip3_hg gave no figure there. At
-20 dBm a tone the tones moved by +0.29 and -0.16 dB at ff_cold, so a larger two-tone level does not give a
clean sign either. Taking the sign from the products' phase against the fitted model was tried and left: the
high-gain products lay 69 to 178 degrees from the real axis over the corners.

On the schematic at ff_hot the two-tone gain moved +0.007 dB with Rb at 1.5 kohm, -0.009 dB at 2.2 kohm and
-0.028 dB at 3 kohm, and the extracted core lies 0.02 to 0.04 dB higher than the schematic. Rb is back at
3 kohm with the replica's base resistors at 16 and 32 times it; Cin stays at 3 pF, so the bias settles near
9 ns at tt (three quarters of the signed-off figure) at no NF cost. The windows of the long transients stay at
30 ns and more, near three time constants at the slowest corner; the bias droop under the model's two-tone
level is a few hundredths of a dB, so less than a tenth of it is left unread.

Vcas copy starved by a large tone and by the start
--------------------------------------------------

With the header on the Vcas mirror, xqc still reached 1.84 V of VCE for a few ns as the bias enable turned
on (power_down at tt, extracted), and 2.11 V in high gain under +5 dBm at ff_cold (overdrive, schematic):
while xqc starves, because its base node is still charging or the tone's rectified base current pulls the
replica node down, its collector floats up on the diode-connected PMOS to VDD less a threshold. An hv cascode
now holds the collector (xcas_qc), so that a starved xqc sees at most its gate less a threshold. Its gate
was first tied to VDD_LV: the hv device needs about 0.95 V of VGS at xqc's current, so the collector sat at
0.09 to 0.43 V (op at the five corners, schematic) and xqc saturated. Tied to vcas, the gate closed a loop
through xqc and the mirror that held the bias off: pref rises faster than vcas at the start, and
power_down reported that the core never reached high gain. The gate now sits on a divider of the headered
supply, two rhigh resistors of one material (0.72 of it, 1.59 V at ss_cold to 1.96 V at ff_cold), which
leaves xqc 0.36 V of VCE at ss_hot and 2.25 V and holds a starved xqc under 1.4 V (op at the five corners,
schematic). After the change ramp_vce
read 1.11 V at tt and 1.37 V at ff_hot (extracted), and overdrive's VCE 1.31 V at ff_cold (schematic).

KLU and the divider
-------------------

With the divider drawn, vce_hg at tt and 2.75 V on the extracted core lost its operating point: KLU reported
a singular matrix, then gmin and source stepping failed. The same deck converged with the sparse solver, and
with KLU once ``rshunt=1e12`` put 1 pS from every node to ground. The low-gain two-tone deck at ff_hot on the
schematic still failed with that, and in the first CI run of the change modes failed at ss_hot (extracted)
with ``gmin=1e-10`` beside it. With 100 pS on every node and gmin at 1 nS (``rshunt=1e10 gmin=1e-9``) all
three found their operating point, and the signal decks now carry those options; they load no node by more
than 1 nS against the 50 ohm ports. In the second CI run vce_hg at tt and 2.75 V lost its operating point again
with Rb back at 3 kohm; the sparse solver found it with or without those options, at about 1.8 times KLU's
time on a modes run (26 against 14 s for 60 ns at ss_hot), so vce_hg alone now uses it. power_down and
power_down_lv_first keep 1 pS alone, since their figure is the leakage itself.

power_down's transient lost its step in three CI runs, each time at a cold corner and at a different point:
on Q1's base at ss_cold as the bias started (1.05 us, relative tolerance 1e-4, 2 ns steps), on the tank clamp
at ff_cold as VDD_LV rose (0.58 us, 1e-3, 2 ns), and on the tank clamp at ss_cold (1.12 us, 1e-3, 0.5 ns).
Scratch runs of those decks ran through with other settings (1e-3 with 2 ns steps past the first point, 1e-4
with 0.5 ns steps through the whole ff_cold run in 12 minutes), but no one setting was seen to pass every case.
The deck keeps 1e-4 with 2 ns steps, and power_down.py runs it again with the next of three other settings
(1e-3 with 2 ns steps, 1e-4 with 0.5 ns steps, then the sparse solver) when ngspice fails; the run fails only
when all four have, and it says on stderr when a deck needed another setting. With CLK stopped at the AND
the current it reads is leakage, a DC figure.

The first ``make overdrive`` on the final core lost two corners: KLU reported "timestep too small" at the
operating point of the power-down mode at ss_hot and of low gain at ff_hot, and the bench failed the whole
corner. overdrive.py now runs such a mode again with the sparse solver (``rshunt=1e10 gmin=1e-9``, then
``rshunt=1e12`` alone), through the same helper as power_down; the rerun found every mode at both corners,
off and power-down at ff_hot also needing the sparse solver, and the binding modes that CI runs need none.

CI past its two hours
---------------------

The clean-clone CI run of e653482 did not finish inside CI's 120 minutes. Its spec rows took about 47
minutes (clean-clone run of 1b4d2b9 here: from 01:38 to about 02:25), and the faults then ran past the limit.
signoff gives each planted fault an equal share of the cores, one of eight for the six faults of
signoff/lna.toml, so a fault's row runs its five corners one after another. The two faults on pd_current
each reran power_down, whose 2.1 us deck started the core in high gain under 25 clock periods before PD rose;
it took 450 to 900 s a corner in that run, more where a fallback setting ran, so each of those faults needed
40 to 75 minutes. The two faults on the model rows rerun the model bench, about 6 minutes a corner.

power_down now reads the same two states without the high-gain start: VDD and then VDD_LV rise with reset held,
PD rises and reset is released under it, CLK runs five periods with PD high, and again 200 ns after VDD_LV is
removed. The deck is 1.61 us long with 11 clock periods in place of 31, and takes 208 to 236 CPU seconds a
corner against 425 s at tt before (``signoff sim signoff/lna.toml power_down --corner CORNER`` with the deck
of 7094bc6, under /usr/bin/time), with no fallback setting needed at any of the five corners. pd_current reads
0.047 uA at ss_cold, 0.059 uA at ss_hot, 0.049 uA at ff_cold and 0.81 uA at ff_hot (0.77 uA of it the standard
cells' leakage with PD high), as the longer deck did. No bench now takes the core from high gain into
power-down at transistor level: the state is set by the controls, which PD forces to off from every state in
the logic bench, and the wake bench runs the reverse. The second state was first read 50 ns after VDD_LV was
gone, where the logic's rail current still decayed (0.12 uA at tt against 0.06 uA 200 ns later), so it is
read 200 ns after, as before.

vce_hg with the trapezoidal method in place of gear took 599 against 753 CPU seconds at tt and 2.75 V and moved
the compression at -22 dBm from 0.097 to 0.107 dB, so it keeps gear.

With these changes the clean-clone CI run of 50ebaad passed in 3841 s: 2382 s in the spec rows and 1285 s in the
faults (README).

The clock gate's own clock inverters
------------------------------------

With sg13g2_lgcp_1 as the only clock gate, the power-down state drew 1.44 uA at ff_hot (schematic), 1.39 uA
of it in the logic: 0.75 uA of standard-cell leakage and the rest the gate's two clock inverters, which
turn over at every CLK edge whatever the enable. An AND (sg13g2_and2_1) with CLK on its upper NMOS now stops
CLK at the input while PD is high, and no node behind it moves. The AND alone put a short extra edge on
the gated clock when PD fell with CLK high, one clock earlier than the reference model expects, and the
logic bench reported 387 failures. The latch-based gate stays behind the AND with its enable two gates later,
so the latch closes on the old enable and the first edge after PD falls is a whole one; the logic bench
then reports no failure. power_down read 0.06 uA at tt and 0.81 uA at ff_hot in the first CI run of the change
(extracted), 0.76 uA of the latter in the logic (``signoff sim`` at ff_hot); with the latch-based gate alone
it had read 0.51 uA at tt.

STA inferred a clock-gating check on the AND, which asked PD to hold still while CLK is high, and the flow
reported a hold slack of -12.47 ns with delay cells inserted on PD's path. PD is asynchronous and may move at
any phase there, so that one check is declared false in flow/lna_ctrl.sdc with its reason; the latch-based
gate's enable keeps its own setup and hold check. The flow then gave 10.68 ns of setup and 0.12 ns of hold
slack.

Circuit fault on the model after the stacked cascode
----------------------------------------------------

With M3 stacked on M2 and its gate on VDD, the tank coil returned to VDD_LV leaves the stage 5.9 dB of gain
and an input P1dB of -13.4 dBm at tt (schematic), inside the -22 dBm limit, so the earlier fault is no
longer caught. It stays in signoff/lna.toml as fault_tank_coil_low_supply, listed as a miss in
signoff/pending. The model rows hold 8 to 11 dB of margin (IIP3 -1.6 dBm against -10 dBm, P1dB -11.2 dBm
against -22 dBm at tt, extracted), and the model bench declines to fit a circuit whose gain does not
compress within its sweep or whose noise it cannot follow, so most slips either stay inside the limits or
stop the bench. Slips tried at tt on the schematic, model bench:

.. list-table::
   :header-rows: 1

   * - Slip
     - Result
   * - tank coil on VDD_LV
     - P1dB -13.4 dBm, IIP3 -3.8 dBm: not caught
   * - M3's gate on VDD_LV
     - IIP3 -11.7 dBm at tt, -4.8 dBm at ff_hot; the two-tone run fails at ss_cold, ss_hot and ff_cold
   * - M2's gate on VDD_LV
     - IIP3 -11.3 dBm at tt, -1.5 and -2.0 dBm at ff_cold and ff_hot; the two-tone run fails at ss_cold and
       ss_hot
   * - Rb at 3 and 5 times its value
     - IIP3 -5.7 and -8.1 dBm: not caught; at 8 times the gain no longer compresses in the sweep
   * - replica at 8 emitters, M2 at 4 fingers, M2 at 1.35 um, Q1's base clamp reversed
     - the bench stops (no compression, a failed two-tone run, or a noise fit 0.7 to 0.9 dB off)
   * - the tank clamp's balance resistor to VSS
     - IIP3 -2.8 and -4.1 dBm at ss_cold and ff_hot, the two-tone run fails at the other corners

The fault now planted (tests/faults/cascode_gate_on_enable.patch) ties M3's gate to the high-gain enable, a
1.2 V signal, instead of VDD, in the schematic and the layout script. On the schematic it stops the model
bench at all five corners: the noise fit misses the transistors' NF by 0.52 to 0.87 dB at tt, ff_cold and
ff_hot, and the high-gain two-tone run fails at ss_cold and ss_hot. Row iip3_hg therefore fails at every
corner, but by a bench that declines to give a figure, not by a figure 1 dB past its limit. No slip tried
moves a model figure past its limit by 1 dB at three corners.

The first whole CI run to reach the faults (clean clone of 7094bc6) showed that this entry could not catch
anything: a planted fault's run leaves out stretch rows, and iip3_hg is one, so the run judged nothing; and a
bench that stops is a failed run, not a failed row. The entry now names the binding row p1db_hg. On the
extracted core with Rb at 3 kohm (``signoff sim signoff/lna.toml model`` on a patched copy of 7094bc6's tree)
the fault gives p1db_hg -21.1 dBm at tt and -14.1 dBm at ff_hot, inside the -22 dBm limit, with IIP3 -11.6 and
-4.5 dBm; the high-gain small-tone transient loses its first step at ss_cold and ss_hot, and at ff_cold the
model does not compress within its sweep. It is listed as a miss in signoff/pending beside the tank-coil fault.

Overdrive against the limits of the bulk
----------------------------------------

The overdrive bench reads every pair of terminals of each device, the bulk included. Two classes stay over
their limits at +5 dBm in high and low gain. The tank, at VDD with the stacked cascode, swings up to the
clamp at VDD plus two VBE, 4.38 V at tt against the bulk of M3 (extracted, ``make overdrive``), where 3.63 V is the limit; M2's
and M3's VDS, which the review's row 22 named, now share the swing. The sg13_lv RF switches keep their channel
at 0 V with the gate fed through 10 or 20 kohm, so the gate follows the tone and gate to bulk reaches the
drive plus the swing, 1.92 V at tt (extracted, ``make overdrive``) against 1.5 V. Attempts, high gain at ff_cold,
schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - sg13_lv
     - sg13_hv
     - npn VCE
   * - M3 stacked on M2, tank clamped at VDD plus two VBE, xqc cascoded
     - 2.13 V (S_hg gate to bulk)
     - 4.73 V (tank to M3's bulk)
     - 1.31 V
   * - tank clamped at VDD plus one VBE
     - 1.92 V
     - 3.85 V
     - 1.56 V (the clamp diode, reverse)
   * - gate resistors of S_in, S_hg, S1 and S2 at a tenth, so the gates follow the tone less
     - 2.08 V (S_hg gate to bulk); 1.81 V in low gain (S1)
     - 4.72 V
     - 1.30 V

With the gate resistors at a tenth the gate still follows the tone through the larger share of the gate
capacitance, and gate to bulk falls by 0.05 V at most. One diode holds the tank nearer VDD but not under 3.63 V at 2.75 V and -40 C, where its VBE is near 1 V, and
the single diode then takes the whole reverse swing past its own VCE limit. A switch whose channel swings
0.5 V either side of 0 V with 1.2 to 1.32 V of drive puts more than 1.5 V across some pair of its terminals
whether its gate follows the tone or not, so the lv rows would need hv switches or a smaller swing at the
pins, which the specification's architecture does not give.

Metal1 space beside the stack diode's emitter
---------------------------------------------

The Metal1 strap that ties the stack diode's base to its collector (layout/amp.py) was first drawn 0.20 um
from the 0.70 um emitter metal of the npn13G2 cell, over a parallel run of 1.555 um, where rule M1.e asks
0.22 um beside a line wider than 0.3 um. The kit's KLayout deck did not report it: its M1.e, like M1.f,
Mn.e, Mn.f and TM2.bR, is a two-layer separation of a metal against that metal's own wide part, and the
metal edge that lies on the wide part's edge shields the pair. The strap now sits 0.25 um from the emitter
metal. On the drawn core the CI run of 81bac18 gives DRC and LVS passing and s21_hg_drawn 13.23 dB at worst
(extracted), as before.
