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

The crossings are defined in crossings/lulfilt.toml, which includes signoff/lulfilt.toml and adds the four corners above. It is kept out of signoff/ because CI runs every configuration there whole, and the crossings are not part of sign-off. ``make crossings`` runs the benches trim, cmfb, startup, leak, tune and range at the four crossings, one signoff sim a bench, into build/crossings/, and ``tclsh scripts/crossings_tables.tcl doc/crossings.rst build/crossings`` then writes the results below from those runs. The option ``--samples 0`` leaves out the mismatch rows, which run at tt only.

These runs simulate the drawn core from its extraction, and the bias mirror, the Vg bias, the input average and the buffers from their schematics, as the whole run of signoff/lulfilt.toml does. The benches thd, supply, walk and dr were not run at the crossings, so the rows thd, function, supply_current, function_walk_* and dynamic_range have no crossing figures. The leak bench runs at 70 C only, as its row sets, so x_ss_cold_low and x_ff_cold_high give ss, 70 C, 1.62 V with low passives and ff, 70 C, 1.98 V with high passives.

Results
-------

The results below were written by scripts/crossings_tables.tcl from the last ``make crossings``. Each part gives the command, signoff's own table of the rows that the bench feeds (worst over the four crossings), and the figures that no row judges at each crossing. In the last run every judged row was met at every crossing. The smallest margin is f0_highest at x_ff_hot_high, 22.2 kHz at the top of vtune, where the short leg2 of the bias mirror carries less than its unit count (Design review, finding K5); the 20 kHz code there trims at +34.8 mV.

.. crossing results begin

Trim
~~~~

::

   $ signoff sim crossings/lulfilt.toml trim --corner x_ss_cold_low,x_ff_hot_low,x_ff_hot_high,x_ff_cold_high --samples 0 -j 2 --out build/crossings/trim

signoff's table of the rows that the bench feeds, worst over the four crossings::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | low-pass passband gain, 200 Hz code, after Vg trim | at least -0.5, at most 0.5 | 0.15047 | dB | x_ff_cold_high | -0.12865 | 0.15047 | met on the schematic |
   | low-pass passband gain, 2 kHz code, after Vg trim | at least -0.5, at most 0.5 | -0.12445 | dB | x_ss_cold_low | -0.12445 | 0.098348 | met on the schematic |
   | low-pass passband gain, 20 kHz code, after Vg trim | at least -0.5, at most 0.5 | -0.17507 | dB | x_ss_cold_low | -0.17507 | -0.039639 | met on the schematic |
   | Q, 200 Hz code, after Vg trim | at least 0.9, at most 1.1 | 0.98603 |  | x_ff_hot_high | 0.98603 | 1.0105 | met on the schematic |
   | Q, 2 kHz code, after Vg trim | at least 0.9, at most 1.1 | 0.99425 |  | x_ff_cold_high | 0.99425 | 1.0049 | met on the schematic |
   | Q, 20 kHz code, after Vg trim | at least 0.9, at most 1.1 | 1.0379 |  | x_ff_hot_low | 1.0143 | 1.0379 | met on the schematic |

f0_error is the trimmed f0 against its target in %, vtune the trimmed setting in mV from the input's common mode, lp_cm_offset the LP node's common mode less the input's in mV, and gain_incm the change of the LP gain in dB when the input's common mode moves 5 mV up or down with vtune held.

.. list-table::
   :header-rows: 1

   * - Figure
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - f0_error_200_pct
     - 0.00225
     - -0.00875
     - 0.00475
     - 0.0014
   * - f0_error_2k_pct
     - 0.0106
     - -0.0016
     - 0.00085
     - 0.01405
   * - f0_error_20k_pct
     - 0.0088
     - 0.0111
     - 0.0068
     - 0.01235
   * - vtune_200_mv
     - 8.59863
     - 1.74316
     - 8.8916
     - -5.31738
   * - vtune_2k_mv
     - -11.8213
     - -5.46387
     - 1.50879
     - -10.2393
   * - vtune_20k_mv
     - -18.2373
     - 17.2119
     - 34.7607
     - 4.96582
   * - lp_cm_offset_200_mv
     - 0.930326
     - 0.546128
     - 1.67854
     - 2.03655
   * - lp_cm_offset_2k_mv
     - 0.621537
     - 1.08313
     - 2.17247
     - 1.79895
   * - lp_cm_offset_20k_mv
     - 0.341328
     - 0.760423
     - 1.80109
     - 1.4477
   * - gain_incm_up_2k_db
     - 0.00219992
     - 0.00681362
     - 0.0171116
     - 0.0211023
   * - gain_incm_down_2k_db
     - -0.00292649
     - -0.00707574
     - -0.016946
     - -0.0214836

Cmfb
~~~~

::

   $ signoff sim crossings/lulfilt.toml cmfb --corner x_ss_cold_low,x_ff_hot_low,x_ff_hot_high,x_ff_cold_high --samples 0 -j 2 --out build/crossings/cmfb

signoff's table of the rows that the bench feeds, worst over the four crossings::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | common-mode loop phase margin, BP node, 200 Hz code | at least 45 | 82.117 | deg | x_ss_cold_low | 82.117 | 83.925 | met on the schematic |
   | common-mode loop phase margin, BP node, 2 kHz code | at least 45 | 76.999 | deg | x_ss_cold_low | 76.999 | 80.252 | met on the schematic |
   | common-mode loop phase margin, BP node, 20 kHz code | at least 45 | 69.394 | deg | x_ss_cold_low | 69.394 | 72.897 | met on the schematic |
   | common-mode loop phase margin, LP node, 200 Hz code | at least 45 | 87.535 | deg | x_ss_cold_low | 87.535 | 88.174 | met on the schematic |
   | common-mode loop phase margin, LP node, 2 kHz code | at least 45 | 86.2 | deg | x_ss_cold_low | 86.2 | 87.342 | met on the schematic |
   | common-mode loop phase margin, LP node, 20 kHz code | at least 45 | 83.357 | deg | x_ss_cold_low | 83.357 | 85.055 | met on the schematic |

fc is the crossover frequency of each node's common-mode loop in Hz, and dc_bp the BP loop's gain at 0.01 Hz in dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - fc_bp_200_hz
     - 284.902
     - 360.262
     - 324.526
     - 365.787
   * - fc_lp_200_hz
     - 92.7086
     - 116.44
     - 103.031
     - 116.512
   * - dc_bp_200_db
     - 44.35
     - 44.3358
     - 44.5936
     - 44.5686
   * - fc_bp_2k_hz
     - 3833.48
     - 3581.99
     - 3258.1
     - 3775.91
   * - fc_lp_2k_hz
     - 1263.11
     - 1170.14
     - 1044.82
     - 1217.23
   * - dc_bp_2k_db
     - 43.5386
     - 43.9382
     - 44.1491
     - 43.8237
   * - fc_bp_20k_hz
     - 33743.1
     - 24752.9
     - 21421.1
     - 25292.1
   * - fc_lp_20k_hz
     - 12914.5
     - 8937.82
     - 7743.9
     - 9409.26
   * - dc_bp_20k_db
     - 41.0121
     - 43.0752
     - 43.2514
     - 42.3582

Startup
~~~~~~~

::

   $ signoff sim crossings/lulfilt.toml startup --corner x_ss_cold_low,x_ff_hot_low,x_ff_hot_high,x_ff_cold_high --samples 0 -j 2 --out build/crossings/startup

signoff's table of the rows that the bench feeds, worst over the four crossings::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | supply ramp to both nodes within 10 mV of vcm, 200 Hz code | at most 20 | 0.099383 | ms | x_ff_hot_high | 0.064984 | 0.099383 | met on the schematic |

final is the largest distance of a node side from the input's common mode at 40 ms, in V.

.. list-table::
   :header-rows: 1

   * - Figure
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - final
     - 0.00118393
     - 0.000729299
     - 0.00185982
     - 0.00226303

Leak
~~~~

::

   $ signoff sim crossings/lulfilt.toml leak --corner x_ss_cold_low,x_ff_hot_low,x_ff_hot_high,x_ff_cold_high --samples 0 -j 2 --out build/crossings/leak

signoff's table of the rows that the bench feeds, worst over the four crossings::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | off-leg leakage as a share of the 200 Hz code's branch current, at 70 C | at most 1 | 0.63705 | % | x_ss_cold_low temp=70 | 0.50139 | 0.63705 | met on the schematic |

i_pb_code0_na and i_pb_off_pa are the current on pb at the lowest code and with every code low, and i_code0_na, i_off_pa and i_floor_pa a tail's current at the lowest code, with every code low and with its gate on vss.

.. list-table::
   :header-rows: 1

   * - Figure
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - i_pb_code0_na
     - 0.425646
     - 0.544478
     - 0.601186
     - 0.601186
   * - i_pb_off_pa
     - 2.71156
     - 2.95126
     - 3.01426
     - 3.01426
   * - i_code0_na
     - 0.481998
     - 0.630878
     - 0.692728
     - 0.692728
   * - i_off_pa
     - 26.6031
     - 73.2372
     - 73.4436
     - 73.4436
   * - i_floor_pa
     - 25.5113
     - 71.9251
     - 71.9251
     - 71.9251
   * - tail_off_pct
     - 5.51934
     - 11.6088
     - 10.6021
     - 10.6021

Tune
~~~~

::

   $ signoff sim crossings/lulfilt.toml tune --corner x_ss_cold_low,x_ff_hot_low,x_ff_hot_high,x_ff_cold_high --samples 0 -j 2 --out build/crossings/tune

signoff's table of the rows that the bench feeds, worst over the four crossings::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | f0 rise at the high end of vtune, 2 kHz code | at least 15 | 55.811 | % | x_ff_hot_high | 55.811 | 57.16 | met on the schematic |
   | f0 fall at the low end of vtune, 2 kHz code | at least 15 | 65.792 | % | x_ff_hot_high | 65.792 | 74.3 | met on the schematic |

fcentre, fup and fdown are the 2 kHz code's f0 in Hz with vtune at the input's common mode, 60 mV above it and 60 mV below it.

.. list-table::
   :header-rows: 1

   * - Figure
     - x_ss_cold_low
     - x_ff_hot_low
     - x_ff_hot_high
     - x_ff_cold_high
   * - fcentre
     - 2420.4
     - 2147.71
     - 1963.57
     - 2351.67
   * - fup
     - 3803.91
     - 3372.22
     - 3059.46
     - 3684.48
   * - fdown
     - 622.038
     - 727.697
     - 671.696
     - 605.194

Range
~~~~~

::

   $ signoff sim crossings/lulfilt.toml range --corner x_ss_cold_low,x_ff_hot_low,x_ff_hot_high,x_ff_cold_high --samples 0 -j 2 --out build/crossings/range

signoff's table of the rows that the bench feeds, worst over the four crossings::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | f0 at the 200 Hz code with vtune at the low end of its span | at most 200 | 59.795 | Hz | x_ff_hot_low | 39.198 | 59.795 | met on the schematic |
   | f0 at the 20 kHz code with vtune at the high end of its span | at least 20000 | 22219 | Hz | x_ff_hot_high | 22219 | 35924 | met on the schematic |


.. crossing results end
