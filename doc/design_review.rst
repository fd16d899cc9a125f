Design review
=============

The plan was read against the specification before any circuit was drawn, by hand calculation from the
kit's model cards, and each fault found is listed below with the case that shows it. A second reading
of the plan and the specification added the cases R1 to R4, and a reading of the first cut, rerun on a
clean clone and probed with its own decks at tt, added the cases 15 to 19. The last column names the run
or test that covers the case in the project as it stands, or the part that will cover it once built.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - High gain at -22 dBm and 5.5 GHz with a bare 0.15 pF input: the junction swing reaches 3 to 4 Vt and
       input P1dB falls near -31 dBm. More collector current does not help.
     - serious
     - Cbe across base and emitter, chosen by the sizing bench from measured NF and compression. The 32-emitter
       Q1 with the Miller capacitance of its cascode keeps the settled P1dB between -12.5 and -8.9 dBm at tt,
       ss_cold and ff_cold over every Cbe swept, so Cbe is set by the noise match instead (0.15 pF).
     - ``make sizing`` (doc/sizing.rst); vce_hg prints the compression at -22 dBm at every corner; row p1db_hg
       on the model
   * - 2
     - Low gain and off: the off core's input branch is a lossy series resonance on RFIN, so S11 in low gain
       reaches -7 dB and S21 drops 3 to 14 dB.
     - serious
     - Series switch S_in between RFIN and Cin, open in low gain and off, channel at 0 V.
     - rows s11_lg and s21_lg at every corner; the low-gain window of modes
   * - 3
     - Match over corners at an input Q of 1.5: Re(Zin) moves from 42 to 65 ohm with temperature, and S11
       reaches -7.8 dB.
     - serious
     - Low input Q through Cbe and the Q1 size, with Re(Zin) tracked over temperature in the budget.
     - rows s11_hg and s11_lg at every corner
   * - 4
     - Low-gain P1dB on the model: with a cubic term in the amplifier block only, the low-gain sweep never
       reaches 1 dB of compression.
     - serious
     - The low-gain block of the model carries its own cubic term from a two-tone run of the whole LNA. The
       P1dB code is tested on a known cubic (P1dB = IIP3 - 9.6 dB).
     - tests/test_tone.py; row p1db_lg, from the low-gain block's own two-tone fit (benches/two_tone_lg.sp)
   * - 5
     - A low-gain model fitted on the attenuator alone misses the off core and open switches (1.1 to 1.9 dB).
     - serious
     - Both model blocks are fitted on the whole LNA in their range.
     - row model_s21; the model bench fits each block on the whole lna in its range
   * - 6
     - Lb loss at Q = 12 and Rb of 3 kohm at the Q1 base cost 1.3 to 1.6 dB of NF.
     - minor
     - Rb joins at the Cin side of Lb (6 kohm in the first cut, 3 kohm since finding 15), and the NF budget is
       taken from simulation.
     - rows nf_hg and nf_hg_mismatch; the sizing record
   * - 7
     - ngspice evaluates resistor noise at the circuit temperature, so a 50 ohm source reads 358 K at 85 C and
       233 K at -40 C, about 0.5 dB near 3 dB.
     - minor
     - The noise bench uses a noiseless source resistor and the NF code adds the source's noise at 290 K, so the
       reference holds at every corner temperature. The dtemp route was tried and works only with the corner
       temperature written into the deck, which a sign-off deck does not carry.
     - tests/test_pad.py: a 6 dB pad at 85 C through real ngspice .noise runs, by both routes, gives
       F = 1 + (L - 1) T / 290
   * - 8
     - VGS of M2 near 1.2 V with body effect puts Vcas at 2.0 to 2.4 V and into VDD at ss_cold.
     - minor
     - Vcas from an HBT diode under an hv NMOS diode scaled from M2, so VCE of Q1 stays near one VBE.
     - rows vce_dc and vce_peak; the ss_cold runs of sparam_hg and noise_hg
   * - 9
     - EN and GAIN_SEL resolved on different clocks raise CORE_ON for 25 ns on a write from off to low gain.
     - minor
     - Both pins sampled as one word, a mode accepted after two equal samples and read again before the new
       control rises.
     - modes bench runs each transition once; row logic_bench holds the one-write cases (benches/logic)
   * - 10
     - The tap floats while S_hg is open and dumps charge into the mixer on the first entry to high gain.
     - minor
     - rppd bleeds of 10 to 20 kohm on every node that an open switch isolates.
     - modes prints the tap voltage just before CORE_ON first rises
   * - 11
     - READY never rises in low gain when it counts from CORE_ON only.
     - minor
     - READY falls on every change and rises a fixed count after CORE_ON or BYP_ON.
     - modes prints READY in each window; row logic_bench checks READY in every mode
   * - 12
     - The Le model's series loss lifts the Q1 emitter above the replica's and lowers I_C by about 12%.
     - minor
     - The replica emitter carries N x R_dc(Le), N being the mirror ratio (16 since finding 17). Base current
       of Q1 is drawn from the replica node and is carried in the S21 budget.
     - power prints I_C; row s21_hg at the wcs corners
   * - 13
     - Planted faults rerun their rows at five corners and cost about 30 CPU minutes, not 15.
     - minor
     - Faults are aimed at short benches. The band-wide linearity sweeps are a make target.
     - CI wall time in the README
   * - 14
     - A larger I_C or a class-AB bias were offered as P1dB levers and do not work.
     - minor
     - Both dropped.
     - the sizing record

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - After extraction a single row is run, so most RF limits are never held on the drawn core. Wiring at the
       drain moves the tank: on the first cut, 0.1 pF more at the tank node lowered S21 at 5.85 GHz from 14.9
       to 13.3 dB at tt, more than the 0.4 dB margin of s21_hg at ss_hot. On the retuned tank it lowers S21 at
       5.85 GHz from 16.5 to 14.2 dB at tt (``make review-cases``, schematic).
     - serious
     - The analog configuration must place the extracted lna_core in lna with its coils and run sparam_hg,
       sparam_lg, noise_hg, vce_hg and power on it, against every transistor limit at its corners.
     - every row of ``signoff run signoff/lna.toml`` runs on the extracted lna_core placed in lna with its
       coils; ``signoff run signoff/lna_core.toml`` holds s21_hg_drawn at the five corners
   * - R2
     - The tank returns to a VDD with no decoupling, and the benches give VDD no impedance. With 0.5 nH of
       supply route and no decoupling, the first cut's S21 at tt fell from 15.6 to 13.6 dB at 5.5 GHz and from
       14.9 to 11.6 dB at 5.85 GHz, and the tank moved down to peak at 18.9 dB below the band. On the retuned
       tank the band tilts (15.8 to 18.8 dB at 5.15 GHz, 16.5 to 15.5 dB at 5.85 GHz) and the highest gain
       between 0.5 and 4.5 GHz rises from 13.1 to 18.4 dB (``make review-cases``, schematic).
     - serious
     - 10 pF of MIM from VDD to VSS in lna_core at the supply end of Lt, and 20 pF through 20 ohm that damps
       the route's resonance with it near 2.2 GHz. The port table allows 0.5 nH of supply inductance, and
       every bench feeds VDD through 0.5 nH and 0.2 ohm.
     - every row of sparam_hg, sparam_lg, noise_hg, vce_hg, power and modes
   * - R3
     - The Verilog-A model has no noise, so .noise on the delivered model reads far below the transistor NF.
     - serious
     - Both model blocks must carry noise sources fitted from .noise runs of the whole LNA in each range at the
       same corner, with a low-gain noise bench beside noise_hg, and the model bench prints the model's NF
       beside the transistors'.
     - the model bench prints nf_model_hg_db and nf_model_lg_db beside the transistors' figures at every
       corner (benches/noise_lg.sp is the low-gain deck)
   * - R4
     - READY stays high for the old mode after a pin changes, for the synchroniser and the two equal samples.
     - minor
     - The port table gives the largest number of clocks from a pin change to READY falling; READY is ignored
       for that long after a write.
     - the bound is stated in the README's port table and held by row logic_bench

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - Compression read before the base bias settles. Whole LNA at tt and 2.5 V, 5.5 GHz tone: the gain over
       3 to 6 ns against 180 to 200 ns was 15.52 against 14.66 dB at -13 dBm, and VBE fell 25 mV with a
       time constant near 25 ns (Cin against Rb of 6 kohm). The settled P1dB was near -12.5 dBm, not -9.5 dBm.
     - serious
     - Rb is 3 kohm, which halves the time constant (11 ns at tt) and the VBE drop. Every compression, P1dB
       and VCE figure is read over 70 to 80 ns, after five time constants (13 ns at ss_cold, the slowest).
     - vce_hg at every corner; ``make sizing`` (time constant and the Cbe sweep); ``make compression``
       (P1dB at every corner on the extracted core)
   * - 16
     - High-gain S21 had 0.44 dB of margin at ss_hot (11.44 dB at 5.85 GHz), and 0.1 pF more at the tank
       cost 1.5 dB there, so the drawn core's wiring would fail the row.
     - serious
     - Lt is 2.1 nH at the same loaded Q, which raises the gain at every corner, and C1 and C2 were retuned
       on the extracted core. IREF stays fixed, and the gain's fall with temperature is carried as margin.
     - rows s21_hg and s21_hg_mismatch of lna.toml and s21_hg_drawn of lna_core.toml, on the extracted core
   * - 17
     - Power 12.4 mW at tt against 11 mW planned. The replica, its copy and the Vcas stack drew 1.5 of the
       5.5 mA.
     - minor
     - The replica is two emitters at IREF = 0.25 mA (I_C/16), the copy one emitter at half of IREF, and the
       Vcas stack one emitter and one M2 finger at 0.1 mA.
     - row power at tt; rows s21_hg_mismatch and nf_hg_mismatch
   * - 18
     - S_in and S_hg carried the signal on the plain MOS model, S1 to S4 on rfmode=1.
     - minor
     - S_in, S_hg and M2 use rfmode=1, like S1 to S4. On the schematic this cost 0.7 dB of S21 and 0.4 dB of
       NF at tt.
     - rows nf_hg and s11_hg
   * - 19
     - The off mode's READY was never seen in the modes run, which ended first.
     - minor
     - The run lasts 1.02 us and the off window starts when READY rises, so READY is read in all three
       modes and counted in modes_ok.
     - rows function_typical and function

Findings on the signed-off core and the later work
--------------------------------------------------

A review of the signed-off core against the specification's later work (power-down, wake-up, the
gain-step calibration, and every device inside its limits in every state) gave the cases 20 to 34. The
power-down cases are built and their figures follow; the calibration's cases (23, 26 to 29, 32 and 33) wait
for lna_cal and its sequencer, listed in signoff/pending. Figures named "CI" come from the clean-clone CI
runs that the README names; "tt" figures from ``signoff sim signoff/lna.toml BENCH --corner tt`` on the same
tree, extracted unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, and the figure after it
     - Covered by
   * - 20
     - VDD up, VDD_LV absent, IREF present: the bias ran, 4.14 mA from VDD with Vcas at 1.90 V (tt, schematic).
     - serious
     - The bias enable reaches the VDD domain through a shifter (lna_bias) whose three-NMOS stack is gated by
       VDD_LV itself, PD's complement and CORE_ON, with a long hv PMOS load, so its output defaults to off.
       With VDD_LV removed and VDD up, power_down reads 0.057 uA in all at tt and 0.042 to 0.059 uA over the
       corners, and with VDD up before VDD_LV ever rose 0.016 to 0.029 uA (CI run of 7094bc6). The
       enable trips at VDD_LV = 0.872 V at tt and S_ref's control at 0.818 V, spread in the table below.
     - power_down (lv_removed and vdd_first windows, row pd_current); enable_trip
   * - 21
     - Off and low gain: xqc at 2.14 V of VCE on a diode-connected PMOS with no current (tt, schematic).
     - serious
     - An hv header (xhdr) on the Vcas mirror, opened by the bias enable, with a pull-down on pref; xqc's
       collector under an hv cascode whose gate sits on a divider of the headered supply (doc/design_notes.rst),
       which also holds it while it starves at the start and under a large tone. The largest npn VCE through
       both ramps, off with reset held and both power-down states is 0.48 V at tt and 0.51 V at ff_hot (CI run
       of 7094bc6; earlier runs that also started high gain in this bench read 1.09 V at tt, aa3a285), and under
       +5 dBm it is in the README's overdrive table.
     - power_down (row ramp_vce), ``make overdrive``
   * - 22
     - High gain, +5 dBm at 5.5 GHz: M2's VDS 3.33 V (tt) and 3.78 V (ff_cold), Q1's reverse VBE 1.34 and
       1.38 V, Q1's VCE 1.49 V.
     - serious
     - M3 stacked on M2 with its gate on VDD shares the tank's swing; a clamp of two base-collector diodes
       holds the tank under VDD plus two VBE; an hv NMOS diode across Q1's base and emitter clamps the reverse
       VBE. Under +5 dBm, ``make overdrive`` (every mode at every corner, extracted, the README's ratings)
       reads Q1's reverse VBE at 0.85 V at tt and 0.87 V at most (ss_hot, high gain), the largest npn VCE
       at 1.17 V at tt and 1.25 V at most (ff_cold, high gain). The tank against M3's bulk (4.38 V at tt,
       4.96 V at ff_cold) and the RF switches' gates against their bulk (1.92 V at tt, 2.24 V at ff_cold)
       stay over the limits in high gain, and the switches also in low gain (1.69 V at tt, 1.81 V at
       ff_cold), listed in signoff/pending with three attempts in doc/design_notes.rst. M3 and the clamps cost
       0.16 dB of NF at 5.5 GHz and tt on the schematic and 0.12 dB extracted (doc/noise.rst); the row nf_hg
       moved from 1.72 to 1.94 dB at tt, and s21_hg from 16.39 to 15.77 dB (CI run of aa3a285).
     - overdrive in CI (ff_cold both gains, ss_hot high gain); ``make overdrive``
   * - 24
     - Power-down with CLK running: each flop burns clock energy, 16 to 18 uA for lna_ctrl.
     - serious
     - PD stops CLK at the IP's input with an AND ahead of the latch-based gate (rtl/lna_ctrl.sv), and holds
       every flop in reset. The logic runs at transistor level on the kit's standard-cell SPICE in power_down:
       with PD high, 0.023 uA in all at tt and 0.81 uA at ff_hot, 0.77 uA of it the standard cells' leakage
       (CI run of 7094bc6), against 1 uA. With the clock gate dropped the same state draws 12 to 14 uA.
     - power_down (row pd_current); fault_clock_gate_dropped
   * - 25
     - IREF while S_ref is open: an ideal source forces its current into the IP.
     - serious
     - S_ref is an hv NMOS (w = 20 um) opened by PD through its own VDD-domain shifter, and every bench where
       it opens takes IREF from benches/reference_source.sp, an hv PMOS mirror from VDD. The pin's current is
       part of pd_current.
     - power_down, wake, enable_trip, overdrive; fault_reference_switch_closed
   * - 30
     - S3 and S4 were listed open in power-down.
     - minor
     - The README's mode table lists them closed while VDD_LV is present.
     - README, mode table
   * - 31
     - A shifter off below VDD_LV's range cannot be on at 1.08 V.
     - minor
     - The enable trips between the values in the table below, every one under 1.08 V.
     - enable_trip at the five corners
   * - 34
     - The circuit fault on the model was caught at tt by 0.05 dB and at two of five corners.
     - minor
     - Not fixed. M3's gate on the high-gain enable (tests/faults/cascode_gate_on_enable.patch, row
       p1db_hg) gives -21.1 dBm at tt and -14.1 dBm at ff_hot on the extracted core, inside the -22 dBm
       limit, and stops the model bench at the other three corners, which a planted fault's run does not
       count as a catch; its IIP3 of -11.6 dBm at tt misses only the stretch row. No slip tried moves a
       binding model row past its limit (doc/design_notes.rst). Both this fault and the earlier one are
       listed as misses in signoff/pending.
     - faults of ``signoff run signoff/lna.toml``
   * - 35
     - PD falling just before a rising CLK edge: READY rises one edge late on transistors.
     - minor
     - None: the clock gate holds that edge back to keep pulses whole; README and datasheet give both counts.
     - README, datasheet; no bench
   * - 23, 26 to 29, 32, 33
     - The calibration's ladder, dwell, CI time, tap spacing, STEP after reset, detector levels and CAL in off
       or power-down.
     - serious and minor
     - Not built yet: lna_cal, its sequencer, its benches and its two faults are listed in signoff/pending.
     - signoff/pending

Trip points of the VDD-domain enables as VDD_LV rises over 2 us with VDD up and CORE_ON tied to VDD_LV
(enable_trip, ``signoff sim signoff/lna.toml enable_trip --corner CORNER``, extracted, on the tree of the CI
run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias enable (V)
     - S_ref's control (V)
   * - tt
     - 0.872
     - 0.818
   * - ss_cold
     - 0.931
     - 0.889
   * - ss_hot
     - 0.878
     - 0.828
   * - ff_cold
     - 0.849
     - 0.794
   * - ff_hot
     - 0.807
     - 0.742
