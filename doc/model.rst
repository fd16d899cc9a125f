Verilog-A model
===============

model/lna.va holds one module, lna_model, with the same equations for both gain ranges. Each range is one
parameter set, fitted at each corner from runs of the whole lna in that range, so the off path and the open
switches are part of it. The model carries the records that are too long for transistors: compression and
two-tone sweeps over the band.

Equations
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Elements
     - Sets
   * - input network
     - c_sh from RFIN to ground, then r_in, l_in and c_in in series to ground; v_c is the voltage on c_in
     - S11
   * - transconductance
     - a current gm (v_c - c3 v_c^3) into the tank node, with no reverse path
     - S21, compression and third-order products
   * - output network and tap
     - r_t, l_t and c_t in parallel from the tank node to ground, c_tap from the tank node to RFOUT
     - S21 and S22
   * - noise
     - a series voltage source vn in the input branch and a current source in at RFIN, white
     - NF

r_in and r_t make no noise, since they stand for the lossless emitter feedback and the loaded tank. With a
50 ohm source the two noise sources reach v_c through the same loop and cannot be told apart, so in is set to
zero and vn carries the whole input noise. OpenVAF compiles the file (``make model``). The model is
continuous in time and uses no event functions.

Fit
---

The model bench (benches/model.py, command bench ``model`` of signoff/lna.toml) runs at each corner on the
netlist that signoff configures, the extracted lna_core in lna with its coils. For each range it runs the
decks below, fits the parameters with measure/model.py, then simulates the compiled model.

.. list-table::
   :header-rows: 1

   * - Deck
     - Run
     - Fits
   * - sparam_hg, sparam_lg
     - S-parameters, 4.9 to 6.1 GHz
     - the nine linear parameters, by least squares on complex S11 and S22 and on log abs(S21)
   * - noise_hg, noise_lg
     - .noise, 5.15 to 5.85 GHz
     - vn
   * - two_tone_hg, two_tone_lg
     - three tones at -40 dBm, then two tones at 5.4 and 5.6 GHz
     - c3, from the products at 5.2 and 5.8 GHz and the gain change of the tones

The high-gain two-tone run uses -26 dBm a tone and is read over 30 to 35 ns, after about three time constants
of the base bias at the slowest corner, when the droop under the tones is within a few percent of its end. The low-gain run uses 0 dBm a tone and is read over 2 to 7 ns, since the pad
has no bias to settle. Each product is referred to v_c through the model's own input and output networks, so
c3 reproduces the transistors' carrier-to-product ratio whatever the small gain error. c3 is positive when
the tones' gain fell in the two-tone run, or moved by less than the fit resolves (below).

The small-signal S21 at 5.5 GHz against which the model is held (row model_s21) comes from the three-tone
transient at -40 dBm, a separate run from the S-parameters of the fit.

Model runs
----------

Figures in this section and the next come from the model bench at the five corners on the extracted core
(``signoff sim signoff/lna.toml model --samples 0``, 2026-12-20), which ``signoff run signoff/lna.toml``
repeats in CI, and for the variants named below from the same bench run on patched copies, on the extracted
core or with ``--schematic`` as each says.

The compiled model gives, at 5.5 GHz, input P1dB in each range from a single-tone sweep (rows p1db_hg and
p1db_lg), S21 in each range (row model_s21, the larger error of the two), IIP3 in high gain from a two-tone
sweep at -50 to -30 dBm a tone with tones 50 MHz apart (stretch row iip3_hg), and NF in each range, printed
beside the transistors' NF. ``make sweeps`` runs the same compression and two-tone sweeps at 5.15, 5.5 and
5.85 GHz at every corner, and the settled transistor P1dB at tt beside them. The datasheet records both.

The bench runs its eight transistor runs side by side, one ngspice thread each: S-parameters, .noise, the
small-tone transient and the two-tone transient of each range (the two parts of a tones deck are picked with
``ngspice -D small_only`` or ``-D large_only``). At tt on the extracted core it takes 4.5 CPU minutes and 2.9
minutes of wall time (``signoff sim signoff/lna.toml model --corner tt``, 2026-12-20), set by the high-gain
two-tone transient with trapezoidal steps of at most 4 ps (doc/design_notes.rst). The base bias must settle
before the products are read, and each nanosecond of the extracted core costs about 2.2 s. The plan allowed
4 CPU minutes a corner. Run one after the other, the same decks took 5.1 minutes with the same figures.

Limits of the model
-------------------

At tt the model's input P1dB at 5.5 GHz (-10.7 dBm, high gain) lies within 0.2 dB of the settled transistor
P1dB (-10.8 dBm, ``make compression``). At the other corners the two differ by up to 4.5 dB (ss_hot: -8.2 dBm
on the model, -12.7 dBm on transistors), since one memoryless cubic cannot follow both the third-order
products at -26 dBm a tone and the compression near P1dB, where the base bias has shifted under the tone. In low gain the attenuator's switches compress
abruptly, so the model's P1dB lies near +15.7 dBm at tt against +10.9 dBm on transistors. Both model figures
stay far from the specification's limits, and the datasheet shows the transistor points beside the model's
curves.

The sign of c3 rests on small gain changes. In the two-tone runs the tones' mean gain fell by 0.03 to
0.16 dB in low gain and by 0.06 to 0.11 dB in high gain at tt and the slow corners, but by just under 0.01 dB
(ff_cold) and less than 0.0001 dB (ff_hot) in high gain, below what the fit resolves (0.01 dB). There c3 takes the
compressive sign, which every corner shows on transistors at its P1dB, and the bench prints the gain change
beside it (two_tone_gain_change_hg_db).

The fit fails, and the bench with it, when the lna leaves the model's topology too far: a band error of
abs(S21) above 1 dB, a complex S11 or S22 error above 0.3, or an NF error above 0.25 dB. Schematic variants
tried while the circuit fault was chosen met these limits three times (S_hg at a tenth of its width, S_in or
S_hg replaced by a resistor). A failed fit stops the bench, and every model row then fails.
