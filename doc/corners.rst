Corners
=======

Every row of the specification is held at the five corners of the locked limits file, where the slow
process meets the low supply and worst-case passives, and the fast process meets the high supply and
best-case passives. Those pairings are the ones that bind S21 and NF, but the specification's ranges also
allow the crossings below. They are run outside CI by ``make crossed`` (sizing/crossed_corners.py), which
runs the shortest bench of each block once at each crossing on the extracted core: sparam_hg and noise_hg
for the amplifier, sparam_lg for the attenuator and power for the bias. The HBT follows the process, so
"fast passives" sets res and cap to bcs with hbt at wcs, and "slow passives" the reverse.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Process, VDD, temperature, passives
   * - ss_cold_high_supply
     - ss, 2.75 V, -40 C, wcs
   * - ff_hot_low_supply
     - ff, 2.25 V, 85 C, bcs
   * - ss_cold_fast_passives
     - ss, 2.25 V, -40 C, bcs
   * - ss_hot_fast_passives
     - ss, 2.25 V, 85 C, bcs
   * - ff_cold_slow_passives
     - ff, 2.75 V, -40 C, wcs
   * - ff_hot_slow_passives
     - ff, 2.75 V, 85 C, wcs

The table gives the figures of ``make crossed`` run on 2026-12-20 on the extracted core of commit f7bdb79
(the cells and benches have not changed since). S21 and NF are the worst over 5.15 to 5.85 GHz, K the
least over 0.1 to 20 GHz.

.. list-table:: Figures at the crossed corners, extracted
   :header-rows: 1

   * - Corner
     - S21 HG dB
     - S11 HG dB
     - K HG
     - NF HG dB
     - S21 LG dB
     - S11 LG dB
     - K LG
     - Power mW
   * - ss_cold_high_supply
     - 18.02
     - -20.2
     - 7.18
     - 1.36
     - -3.00
     - -10.4
     - 1.14
     - 11.70
   * - ff_hot_low_supply
     - 14.58
     - -14.2
     - 7.43
     - 2.08
     - -3.71
     - -10.7
     - 1.25
     - 9.49
   * - ss_cold_fast_passives
     - 15.85
     - -18.8
     - 6.72
     - 1.47
     - -3.58
     - -10.6
     - 1.23
     - 9.43
   * - ss_hot_fast_passives
     - 12.90
     - -16.5
     - 8.79
     - 2.48
     - -3.90
     - -10.4
     - 1.27
     - 9.13
   * - ff_cold_slow_passives
     - 19.44
     - -18.1
     - 6.35
     - 1.14
     - -2.96
     - -10.7
     - 1.14
     - 11.90
   * - ff_hot_slow_passives
     - 16.71
     - -15.5
     - 8.13
     - 1.96
     - -3.27
     - -10.6
     - 1.17
     - 11.71

No block stopped working and no row was missed at any crossing, so no crossing is kept as a row. The
binding case is ss_hot_fast_passives, where high-gain S21 is 12.90 dB against 11 dB. Fast passives move
the tank centre above the band while the slow, hot HBT has the least gain, so this crossing lies 1.9 dB
below the worst locked corner (ff_hot, 14.80 dB in CI). Q1's collector current stays between 3.79 and
4.03 mA across the crossings. The |delta| figures, which stay between 0.58 and 0.94, are in
build/crossed after a run.

The modes, vce_hg and model benches were not run at the crossings. The logic is simulated at RTL, where no
corner bears, and vce_hg already runs at 2.75 V at every locked corner. The routed lna_ctrl is timed by the
flow at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners. The kit ships its
standard-cell Liberty at those two, at typical 1.2 V and 25 C, and at 1.35, 1.5 and 1.65 V, which lie
outside VDD_LV's 1.08 to 1.32 V (listing of libs.ref/sg13g2_stdcell/lib), so no crossed corner of the
logic can be timed with the kit's views.
