Sizing of Q1
============

Q1 is sized by the optimum-current-density method: at the current density of least NFmin, the emitter
count sets the real part of the optimum source impedance, and Cbe then sets the input capacitance and
moves Ropt. All figures on this page come from one run of ``make sizing`` (``sizing/q1_sizing.py``, 27
minutes on 4 workers), on the schematic without wire loads, which writes its decks and logs to
``build/sizing/`` and the plot ``doc/sizing.png``. The noise
parameters are fitted from ngspice ``.noise`` runs at nine source impedances at 5.5 GHz, with Q1 built from
units of four emitters (npn13G2, Nx=4) in its cascode under the 160 um sg13_hv M2 of the design, its base
fed through an ideal bias tee. The source resistor is noiseless and its 290 K share is added by the noise
code.

.. image:: sizing.png

Q1 in its cascode at 4 mA, typical corner, no Cbe:

========  ==========  ======  ==============
Emitters  NFmin (dB)  Rn      Zopt (ohm)
========  ==========  ======  ==============
16        0.51        15.0    214 + j102
24        0.56        11.4    143 + j76
32        0.63        9.5     105 + j58
48        0.80        7.7     67 + j39
64        0.99        6.8     49 + j29
80        1.18        6.3     38 + j23
========  ==========  ======  ==============

Against current, NFmin of 32 emitters falls from 0.82 dB at 2 mA to 0.63 dB at 4 mA and 0.59 dB at 6 and
8 mA, while Ropt stays between 96 and 107 ohm. The minimum is broad above 4 mA, so 4 mA is taken for
power. Ropt reaches 50 ohm near 64 emitters, but the NFmin of the stage rises with the emitter count
because Q1's collector capacitance and its Miller share through the thick-oxide cascode grow with it.

Cbe brings Ropt down at a fixed emitter count (32 emitters, 4 mA, typical):

=========  ==========  ===========
Cbe (pF)   NFmin (dB)  Zopt (ohm)
=========  ==========  ===========
0          0.63        105 + j58
0.10       0.63        67 + j69
0.15       0.64        53 + j67
0.22       0.64        39 + j62
0.30       0.64        28 + j55
0.40       0.64        20 + j48
=========  ==========  ===========

Cbe hardly moves NFmin, so the 50 ohm noise match is reached with 32 emitters and 0.15 pF, and the power
match (Lb and Le) then lies close to it. The whole LNA (Le = 0.16 nH, Lt = 2.1 nH, the tank of the drawn
core) was run against Cbe, with Lb re-tuned for the least worst S11 over the band at each step and Le and
the tank held:

=========  =======  =======  =======  ======  =================  ===========  ===========  ===========
Cbe (pF)   Lb (nH)  S11      S21      NF      compression at     P1dB tt      P1dB         P1dB
                    (dB)     (dB)     (dB)    -22 dBm, ss_cold   (dBm)        ss_cold      ff_cold
                                                                              (dBm)        (dBm)
=========  =======  =======  =======  ======  =================  ===========  ===========  ===========
0          1.84     -15.0    17.0     2.19    0.10 dB            -12.1        -12.5        -11.3
0.10       1.65     -13.2    16.2     2.07    0.09 dB            -11.3        -12.2        -10.3
0.15       1.57     -12.4    15.8     2.05    0.09 dB            -10.8        -12.0        -9.9
0.22       1.48     -11.5    15.4     2.06    0.08 dB            -10.0        -11.6        -9.5
0.29       1.39     -10.6    14.9     2.11    0.08 dB            -9.8         -11.2        -9.2
0.38       1.30     -9.8     14.3     2.22    0.07 dB            -9.6         -10.7        -8.9
=========  =======  =======  =======  ======  =================  ===========  ===========  ===========

S11, S21 and NF are at the typical corner, worst over the band, with S_in, S_hg and M2 on the RF MOS
model. The compression and P1dB figures come from transients of the whole LNA at 5.5 GHz, read over 70 to
80 ns after the tone starts. Under a large tone the rectified base current of Q1 lowers VBE through Rb
while Cin holds the far side of Rb, so the bias settles with the time constant of Rb against Cin. The
sizing run measures it at -13 dBm:

=========  ======================  =============
Corner     fall of VBE past 4 ns   time constant
=========  ======================  =============
tt         4.1 mV                  11.2 ns
ss_cold    3.9 mV                  13.1 ns
ss_hot     5.3 mV                  10.4 ns
ff_cold    1.4 mV                  10.9 ns
ff_hot     3.0 mV                  9.9 ns
=========  ======================  =============

70 ns is more than five time constants at every corner. With the first cut's 6 kohm Rb the time constant
was near 25 ns and the fall 25 mV, and figures read 3 to 6 ns after the tone started were about 3 dB
optimistic in P1dB. Rb is now 3 kohm.

Choice
------

32 emitters (eight units) at 4 mA, Cbe = 0.15 pF (MIM of 10 x 10 um), Le = 0.16 nH. Lb is 1.6 nH in
cells/lna.sp, close to the 1.57 nH of the sweep, which tunes on the schematic without wiring.

The 32-emitter Q1 already loads its input with the Miller share of its collector capacitance, so the
settled input P1dB is -12.5 dBm at ss_cold with no Cbe at all, 6.5 dB above the -19 dBm that a 3 dB margin
over the specification's -22 dBm asks for at the cold corners. The least Cbe that keeps that margin is
therefore zero, and Cbe is chosen for the noise match instead. At 0.15 pF Ropt of the stage is 53 ohm and
the LNA's NF at 50 ohm is at its least over the sweep. ``make compression`` gives the
settled P1dB of the extracted core at every corner (README).
