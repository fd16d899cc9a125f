Design notes
============

Failures met while the first cut was built, each with its cause and fix. Figures are from scratch runs on the
schematic made while designing and not kept, at the typical corner unless another corner is named.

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
the resonance at a cost of 0.27 dB of in-band S21. The highest S21 outside 4.5 to 7 GHz is now 8.1 dB
near 2 GHz (wide sweep of sparam_hg at tt from ``make``, schematic).

Bias left on in off mode
------------------------

With a 1 mA reference the disable shunt on the replica node (hv NMOS, 10 um) could not sink IREF from a
gate at VDD_LV, so Q1 drew 4.9 mA in off mode and the off gain was only -26 dB. At ss_cold and ss_hot the
modes bench stopped on its first time step in the stack's copy transistor, after the HBT model's self-heating
node reported NaN, because the half-on mirror started from a saturated state. The reference is 0.5 mA (I_C/8)
and the shunt is 40 um, so off mode holds every HBT off at every corner and the modes bench runs at all five.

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
