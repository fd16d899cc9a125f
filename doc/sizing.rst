Sizing of Q1
============

Q1 is sized by the optimum-current-density method: at the current density of least NFmin, the emitter
count sets the real part of the optimum source impedance, and Cbe then sets the input capacitance and
moves Ropt. All figures on this page come from ``make sizing`` (``sizing/q1_sizing.py``), run on the
schematic, which writes its decks and logs to ``build/sizing/`` and the plot ``doc/sizing.png``. The noise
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
match (Lb and Le) then lies close to it. The whole LNA was run against Cbe, with Lb re-tuned for the least
worst S11 over the band at each step and Le and the tank held:

=========  =======  =======  =======  ======  =================  ===========  ===========
Cbe (pF)   Lb (nH)  S11      S21      NF      compression at     P1dB tt      P1dB ss_cold
                    (dB)     (dB)     (dB)    -22 dBm, ss_cold   (dBm)        (dBm)
=========  =======  =======  =======  ======  =================  ===========  ===========
0          2.01     -17.1    15.9     1.80    0.10 dB            -10.7        -10.6
0.10       1.85     -14.7    15.2     1.71    0.08 dB            -9.7         -9.8
0.15       1.77     -13.6    14.9     1.70    0.08 dB            -9.5         -9.6
0.22       1.69     -12.4    14.4     1.73    0.07 dB            -9.2         -9.3
0.29       1.60     -11.3    13.9     1.80    0.06 dB            -8.8         -9.0
0.38       1.52     -10.3    13.4     1.92    0.02 dB            -8.4         -8.7
=========  =======  =======  =======  ======  =================  ===========  ===========

S11, S21 and NF are at the typical corner. P1dB at ff_cold lies 0.5 to 0.9 dB above the typical figure.

Choice
------

32 emitters (eight units) at 4 mA, Cbe = 0.15 pF (MIM of 10 x 10 um), Lb = 1.77 nH, Le = 0.133 nH.

The 32-emitter Q1 already loads its input with the Miller share of its collector capacitance, so the
input P1dB is -10.6 dBm at ss_cold with no Cbe at all, 8.4 dB above the -19 dBm that a 3 dB margin over
the specification's -22 dBm asks for at the cold corners. The least Cbe that keeps that margin is
therefore zero, and Cbe is chosen for the noise match instead. At 0.15 pF Ropt of the stage is 53 ohm and the LNA's NF at
50 ohm is at its least over the sweep. The compression figures are from 6 ns transients of the whole LNA
at 5.5 GHz, read over the last 3 ns, so a bias shift slower than that is not in them.
