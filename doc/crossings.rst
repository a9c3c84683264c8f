Corner crossings
================

The five locked corners of lulfilt pair slow devices with high resistors and MIM and fast devices with low ones, at the supply and temperature that go with them. A crossing is a combination that the specification allows but no locked corner covers, such as slow devices against fast passives or fast devices at the low supply. The crossings catch a design that only meets its rows because process, passives, supply and temperature move together in the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Resistors and MIM
   * - x_ss_cold_low
     - ss
     - 0 C
     - 1.62 V
     - low
   * - x_ff_hot_low
     - ff
     - 70 C
     - 1.62 V
     - low
   * - x_ff_hot_high
     - ff
     - 70 C
     - 1.98 V
     - high
   * - x_ff_cold_high
     - ff
     - 0 C
     - 1.98 V
     - high

Running a crossing
------------------

The crossings are defined in crossings/lulfilt.toml, which includes signoff/lulfilt.toml and adds the four corners above. It is kept out of signoff/ because CI runs every configuration there whole, and the crossings are not part of sign-off. You run one bench at one crossing with its own output folder, for example::

   $ signoff sim crossings/lulfilt.toml trim --corner x_ss_cold_low --samples 0 -j 1 --out build/crossings/trim_x_ss_cold_low

The option ``--samples 0`` leaves out the mismatch rows, which run at tt only. signoff prints each row's verdict on a line of its own (for example ``row lp_gain_200, met on the schematic``). The figures that no row judges are printed on the first line and in the run's run.log.

Note that these are schematic runs. They were made after every matched device had been split into its drawn fingers and before the core was drawn, so every block is simulated from its schematic. The figures will move a little on the extracted core. ``make crossings`` runs every bench below at every crossing again, into build/crossings/.

The benches trim, cmfb, startup, leak, tune and range were run at the four crossings. The benches thd, supply, walk and dr were not run at the crossings, so the rows thd, function, supply_current, function_walk_* and dynamic_range have no crossing figures.

Results
-------

Every judged row was met at every crossing. In each table the row's limit comes from signoff/lulfilt.limits.toml, a judged figure is followed by signoff's verdict, and a figure marked "not judged" is printed by the bench beside the judged ones. Each table is preceded by the commands that made its columns.

Low-pass gain and Q after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench bisects vtune between -40 mV and +40 mV until the band-pass phase crosses zero at each code's target f0, then measures gain and Q there. f0_error is the trimmed f0 against its target in %, vtune the trimmed offset in mV, and lp_cm_offset the LP node's common mode less the input common mode in mV.

::

   $ signoff sim crossings/lulfilt.toml trim --corner x_ss_cold_low --samples 0 -j 1 --out build/crossings/trim_x_ss_cold_low
   $ signoff sim crossings/lulfilt.toml trim --corner x_ff_hot_low --samples 0 -j 1 --out build/crossings/trim_x_ff_hot_low
   $ signoff sim crossings/lulfilt.toml trim --corner x_ff_hot_high --samples 0 -j 1 --out build/crossings/trim_x_ff_hot_high
   $ signoff sim crossings/lulfilt.toml trim --corner x_ff_cold_high --samples 0 -j 1 --out build/crossings/trim_x_ff_cold_high

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - gain_200_db
     - lp_gain_200, -0.5 to 0.5 dB
     - -0.00540029 (met)
     - 0.0615893 (met)
     - 0.225397 (met)
     - 0.277231 (met)
   * - gain_2k_db
     - lp_gain_2k, -0.5 to 0.5 dB
     - -0.0670295 (met)
     - 0.00139715 (met)
     - 0.125161 (met)
     - 0.155249 (met)
   * - gain_20k_db
     - lp_gain_20k, -0.5 to 0.5 dB
     - -0.115351 (met)
     - -0.0787727 (met)
     - -0.0125024 (met)
     - 0.011818 (met)
   * - q_200
     - q_200, 0.9 to 1.1
     - 0.989183 (met)
     - 0.972973 (met)
     - 0.972214 (met)
     - 0.97309 (met)
   * - q_2k
     - q_2k, 0.9 to 1.1
     - 0.997464 (met)
     - 0.996554 (met)
     - 0.994309 (met)
     - 0.990245 (met)
   * - q_20k
     - q_20k, 0.9 to 1.1
     - 1.02489 (met)
     - 1.02775 (met)
     - 1.02101 (met)
     - 1.01576 (met)
   * - f0_error_200_pct
     - not judged
     - 0.01105
     - 0.00385
     - -0.0073
     - 0.01865
   * - f0_error_2k_pct
     - not judged
     - 0.0261
     - 0.0058
     - -0.00575
     - -0.0027
   * - f0_error_20k_pct
     - not judged
     - -0.00345
     - 0.01655
     - 0.0056
     - 0.00985
   * - vtune_200_mv
     - not judged
     - -19.053
     - -27.061
     - -21.709
     - -27.51
   * - vtune_2k_mv
     - not judged
     - -20.674
     - -17.021
     - -10.361
     - -18.721
   * - vtune_20k_mv
     - not judged
     - -10.146
     - -2.0606
     - 8.5449
     - -5.8691
   * - lp_cm_offset_200_mv
     - not judged
     - 1.1794
     - 1.6529
     - 2.6915
     - 2.2504
   * - lp_cm_offset_2k_mv
     - not judged
     - 0.95939
     - 1.5009
     - 2.5399
     - 2.0447
   * - lp_cm_offset_20k_mv
     - not judged
     - 0.949679
     - 1.21496
     - 2.16234
     - 1.81451

The passband gain is highest at the two crossings with high resistors and MIM, where the LP node's common-mode offset is also largest (2.6915 and 2.2504 mV at the 200 Hz code, against 1.1794 and 1.6529 mV at the low-passive crossings). This agrees with the dependence of Gm4 on the LP common mode that the design notes give for the gain spread under mismatch. The largest trimmed offset is -27.51 mV (200 Hz code, x_ff_cold_high), inside the search's span of 40 mV either side of vcm.

Common-mode loop
~~~~~~~~~~~~~~~~

fc is the crossover frequency of each node's common-mode loop in Hz, and dc_bp the BP loop's gain at 0.01 Hz in dB.

::

   $ signoff sim crossings/lulfilt.toml cmfb --corner x_ss_cold_low --samples 0 -j 1 --out build/crossings/cmfb_x_ss_cold_low
   $ signoff sim crossings/lulfilt.toml cmfb --corner x_ff_hot_low --samples 0 -j 1 --out build/crossings/cmfb_x_ff_hot_low
   $ signoff sim crossings/lulfilt.toml cmfb --corner x_ff_hot_high --samples 0 -j 1 --out build/crossings/cmfb_x_ff_hot_high
   $ signoff sim crossings/lulfilt.toml cmfb --corner x_ff_cold_high --samples 0 -j 1 --out build/crossings/cmfb_x_ff_cold_high

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - pm_bp_200_deg
     - cmfb_pm_bp_200, at least 45 deg
     - 73.61315 (met)
     - 74.84431 (met)
     - 77.3405 (met)
     - 75.55757 (met)
   * - pm_bp_2k_deg
     - cmfb_pm_bp_2k, at least 45 deg
     - 66.3913 (met)
     - 69.53645 (met)
     - 72.76665 (met)
     - 69.77816 (met)
   * - pm_bp_20k_deg
     - cmfb_pm_bp_20k, at least 45 deg
     - 59.83259 (met)
     - 61.70405 (met)
     - 66.14577 (met)
     - 64.31633 (met)
   * - pm_lp_200_deg
     - cmfb_pm_lp_200, at least 45 deg
     - 84.65621 (met)
     - 85.13625 (met)
     - 86.02772 (met)
     - 85.41478 (met)
   * - pm_lp_2k_deg
     - cmfb_pm_lp_2k, at least 45 deg
     - 82.04409 (met)
     - 83.30592 (met)
     - 84.51194 (met)
     - 83.43299 (met)
   * - pm_lp_20k_deg
     - cmfb_pm_lp_20k, at least 45 deg
     - 79.47913 (met)
     - 80.39477 (met)
     - 82.20218 (met)
     - 81.50092 (met)
   * - fc_bp_200_hz
     - not judged
     - 464.3
     - 561.49
     - 504.15
     - 582.5
   * - fc_lp_200_hz
     - not judged
     - 153.61
     - 183.96
     - 161.84
     - 188.19
   * - dc_bp_200_db
     - not judged
     - 44.53
     - 44.558
     - 44.79
     - 44.692
   * - fc_bp_2k_hz
     - not judged
     - 4524.6
     - 4236.3
     - 3839.9
     - 4457.6
   * - fc_lp_2k_hz
     - not judged
     - 1536.3
     - 1411.8
     - 1248.8
     - 1466.8
   * - dc_bp_2k_db
     - not judged
     - 43.843
     - 44.193
     - 44.405
     - 44.148
   * - fc_bp_20k_hz
     - not judged
     - 36168
     - 33764
     - 30692
     - 34967
   * - fc_lp_20k_hz
     - not judged
     - 12631
     - 11584
     - 10195
     - 11711
   * - dc_bp_20k_db
     - not judged
     - 42.049
     - 43.559
     - 43.735
     - 43.029

The lowest margin is on the BP node at the 20 kHz code at x_ss_cold_low (59.83259 deg). The same bench at tt on the same schematic gave 62.81 deg there, from::

   $ signoff sim signoff/lulfilt.toml cmfb --corner tt --samples 0 -j 1 --out build/crossings/cmfb_tt

Start-up
~~~~~~~~

settle_ms is the last time at which a node side leaves the 10 mV band around vcm after the supply ramps from zero at the 200 Hz code, and final is the largest distance from vcm at 40 ms in V.

::

   $ signoff sim crossings/lulfilt.toml startup --corner x_ss_cold_low --samples 0 -j 1 --out build/crossings/startup_x_ss_cold_low
   $ signoff sim crossings/lulfilt.toml startup --corner x_ff_hot_low --samples 0 -j 1 --out build/crossings/startup_x_ff_hot_low
   $ signoff sim crossings/lulfilt.toml startup --corner x_ff_hot_high --samples 0 -j 1 --out build/crossings/startup_x_ff_hot_high
   $ signoff sim crossings/lulfilt.toml startup --corner x_ff_cold_high --samples 0 -j 1 --out build/crossings/startup_x_ff_cold_high

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - settle_ms
     - startup, at most 20 ms
     - 13.6001 (met)
     - 7.517885 (met)
     - 7.801685 (met)
     - 9.702621 (met)
   * - final
     - not judged
     - 0.0014307
     - 0.0018356
     - 0.0028752
     - 0.0024803

Bias-leg leakage
~~~~~~~~~~~~~~~~

The row switch_leakage carries ``at = {temp = 70}``, so signoff runs the leak bench at 70 C at every crossing and prints it as, for example, ``at x_ss_cold_low temp=70``. No figure is printed at 0 C. The 0 C crossings therefore give ss, 70 C, 1.62 V with low passives (x_ss_cold_low), and ff, 70 C, 1.98 V with high passives (x_ff_cold_high), which is exactly the point of x_ff_hot_high and prints the same figures. i_pb_code0_na and i_pb_off_pa are the current on pb at the lowest code and with every code low, and i_code0_na, i_off_pa and i_floor_pa the tail's current at the lowest code, with every code low and with its gate on vss.

::

   $ signoff sim crossings/lulfilt.toml leak --corner x_ss_cold_low --samples 0 -j 1 --out build/crossings/leak_x_ss_cold_low
   $ signoff sim crossings/lulfilt.toml leak --corner x_ff_hot_low --samples 0 -j 1 --out build/crossings/leak_x_ff_hot_low
   $ signoff sim crossings/lulfilt.toml leak --corner x_ff_hot_high --samples 0 -j 1 --out build/crossings/leak_x_ff_hot_high
   $ signoff sim crossings/lulfilt.toml leak --corner x_ff_cold_high --samples 0 -j 1 --out build/crossings/leak_x_ff_cold_high

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - leak_pct
     - switch_leakage, at most 1 % at 70 C
     - 0.6883314 (met)
     - 0.547464 (met)
     - 0.5084744 (met)
     - 0.5084744 (met)
   * - i_pb_code0_na
     - not judged
     - 0.70231
     - 0.88764
     - 0.97836
     - 0.97836
   * - i_pb_off_pa
     - not judged
     - 4.8342
     - 4.8595
     - 4.9747
     - 4.9747
   * - i_code0_na
     - not judged
     - 0.78859
     - 1.0108
     - 1.1099
     - 1.1099
   * - i_off_pa
     - not judged
     - 28.312
     - 74.801
     - 75.015
     - 75.015
   * - i_floor_pa
     - not judged
     - 25.511
     - 71.925
     - 71.925
     - 71.925
   * - tail_off_pct
     - not judged
     - 3.5902
     - 7.4002
     - 6.7588
     - 6.7588

vtune span
~~~~~~~~~~

fcentre, fup and fdown are the 2 kHz code's f0 in Hz with vtune at vcm, 40 mV above it and 40 mV below it.

::

   $ signoff sim crossings/lulfilt.toml tune --corner x_ss_cold_low --samples 0 -j 1 --out build/crossings/tune_x_ss_cold_low
   $ signoff sim crossings/lulfilt.toml tune --corner x_ff_hot_low --samples 0 -j 1 --out build/crossings/tune_x_ff_hot_low
   $ signoff sim crossings/lulfilt.toml tune --corner x_ff_hot_high --samples 0 -j 1 --out build/crossings/tune_x_ff_hot_high
   $ signoff sim crossings/lulfilt.toml tune --corner x_ff_cold_high --samples 0 -j 1 --out build/crossings/tune_x_ff_cold_high

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - span_up_pct
     - vg_span_up, at least 15 %
     - 44.86701 (met)
     - 42.79546 (met)
     - 41.93455 (met)
     - 44.37188 (met)
   * - span_down_pct
     - vg_span_down, at least 15 %
     - 55.25972 (met)
     - 47.91484 (met)
     - 47.53474 (met)
     - 55.10602 (met)
   * - fcentre
     - not judged
     - 2863.7
     - 2544
     - 2295
     - 2746.8
   * - fup
     - not judged
     - 4148.6
     - 3632.7
     - 3257.5
     - 3965.6
   * - fdown
     - not judged
     - 1281.2
     - 1325.1
     - 1204.1
     - 1233.1

f0 range
~~~~~~~~

::

   $ signoff sim crossings/lulfilt.toml range --corner x_ss_cold_low --samples 0 -j 1 --out build/crossings/range_x_ss_cold_low
   $ signoff sim crossings/lulfilt.toml range --corner x_ff_hot_low --samples 0 -j 1 --out build/crossings/range_x_ff_hot_low
   $ signoff sim crossings/lulfilt.toml range --corner x_ff_hot_high --samples 0 -j 1 --out build/crossings/range_x_ff_hot_high
   $ signoff sim crossings/lulfilt.toml range --corner x_ff_cold_high --samples 0 -j 1 --out build/crossings/range_x_ff_cold_high

.. list-table::
   :header-rows: 1

   * - Figure
     - Row and limit
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - f0_low_hz
     - f0_lowest, at most 200 Hz
     - 117.9834 (met)
     - 153.5871 (met)
     - 139.1943 (met)
     - 144.3332 (met)
   * - f0_high_hz
     - f0_highest, at least 20000 Hz
     - 30377.15 (met)
     - 27437.79 (met)
     - 24628.35 (met)
     - 28622.32 (met)
