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
