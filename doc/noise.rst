Noise contributions
===================

The high-gain noise figure is held on the extracted core, as every row of ``signoff/lna.toml`` is. The
extracted core reads lower than the schematic because the two netlists hand the RF MOS model different
devices, not because the drawn core is quieter. This page gives each device's share of the noise factor at
5.5 GHz on both netlists, so that the signed-off figure can be read against the schematic's.

``make noise-contributions`` (sizing/noise_contributions.py) runs the noise_hg deck that
``signoff sim signoff/lna.toml noise_hg --corner tt`` configures, once on the schematic and once on the
extracted core, as a single-frequency .noise at 5.5 GHz whose summary lists every generator. Each share below
is that device's input-referred noise power over the 50 ohm source's at 290 K, so the shares add up to F - 1.

Signed-off core
---------------

The run was made on the core of commit e847c14 (Rb 3 kohm, Cin 4 pF, a single cascode device) at tt. The third
column is the schematic with S_in and M2 each written as forty single-finger devices (``w=5u ng=1 m=40`` and
``w=4u ng=1 m=40``), a one-off change of cells/lna_amp.sp that was not kept.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic
     - Schematic, S_in and M2 as single fingers
     - Extracted
   * - S_in (well resistance, channel)
     - 0.166 (0.090, 0.074)
     - 0.098 (0.022, 0.073)
     - 0.079 (0.008, 0.070)
   * - M2 (channel, gate resistance)
     - 0.099 (0.065, 0.022)
     - 0.065 (0.059, 0.001)
     - 0.057 (0.052, 0.001)
   * - Q1
     - 0.149
     - 0.167
     - 0.165
   * - Lb
     - 0.122
     - 0.122
     - 0.118
   * - Rb
     - 0.021
     - 0.022
     - 0.022
   * - Le and Lt
     - 0.020
     - 0.021
     - 0.019
   * - the rest
     - 0.028
     - 0.027
     - 0.021
   * - F - 1
     - 0.605
     - 0.522
     - 0.481
   * - NF at 5.5 GHz
     - 2.05 dB
     - 1.82 dB
     - 1.71 dB

Of the 0.34 dB between schematic and extracted core at 5.5 GHz, 0.23 dB comes from S_in and M2 alone and
goes away on the schematic once each is written as single fingers. The extraction splits every multi-finger
RF transistor into one device a finger, and forty single fingers in parallel carry about a tenth of the
40-finger device's substrate noise in S_in and a twentieth of its gate-resistance noise in M2. The channel
noise of both agrees within 10%. The other 0.11 dB is spread over S_in (0.019), M2 (0.008), Lb (0.004) and
the rest (0.006), and was not traced further.

The PCells are drawn as 40-finger devices, which is what the schematic describes, so the schematic's
substrate and gate terms are the better founded. The row holds with either: on the schematic the worst
corner of nf_hg was 2.93 dB (ss_hot) against 3.8 dB, in the README's schematic column of that commit.

After the power-down work
-------------------------

The same split after the repairs of the power-down work (``make noise-contributions``, tt, 5.5 GHz, the
tree of the CI run that the README names). M3, the stacked cascode device, and the clamp across Q1's base
and emitter now have rows of their own; the tank clamp's two diodes and resistors add less than 0.0005.
Rb is 3 kohm as before, and Cin 3 pF for 4 pF.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic
     - Extracted
   * - S_in
     - 0.166
     - 0.079
   * - M2
     - 0.107
     - 0.064
   * - M3
     - 0.054
     - 0.040
   * - Q1 clamp
     - 0.006
     - 0.001
   * - Q1
     - 0.154
     - 0.174
   * - Lb
     - 0.122
     - 0.118
   * - Rb (3 kohm)
     - 0.021
     - 0.022
   * - Le and Lt
     - 0.025
     - 0.023
   * - the rest
     - 0.031
     - 0.023
   * - F - 1
     - 0.686
     - 0.544
   * - NF at 5.5 GHz
     - 2.27 dB
     - 1.89 dB

M3 and the base clamp cost 0.16 dB on the schematic and 0.12 dB extracted, most of it M3's channel noise,
which the stack adds in series with M2's. The rest of the rise from 1.71 dB is spread over M2, Q1 and the
coils and was not traced further. A faster bias with Rb at 1.5 kohm was built first and doubled Rb's share
(0.042 schematic, 0.044 extracted, 0.05 to 0.06 dB), within the 0.1 dB it may cost, but it was given up for
the reason in doc/design_notes.rst.
