Design review
=============

The plan was reviewed before any design work by reading the requirements, the plan and the locked limits, and by hand calculation from the kit's model files. A second reading of the plan against the specification added two cases (S1 and S2). Nothing was simulated in either review. Before the core was drawn, the plan's drawn core and model were reviewed the same way (D1 to D5), and a reading of the first build's benches, scripts and netlists added B1 to B5. The table keeps each finding, the fix that the design carries, and the row or run that covers it. Where a row is still missed, it stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - M1 threshold mismatch, the LP node's common mode and the input common mode each shift one transconductor's source potential, which acts as a private vtune shift on its Gm (worst of 20 seeds about -0.63 dB at tt in the plan; +0.54 dB at the 200 Hz code on the extracted core).
     - serious
     - The trim bench prints the LP node's common mode less the input's. M1 and the CMFB sense pairs were first sized at 480 um2, then cut to 120 um2 because their gate capacitance lagged Gm and spread Q over the codes (see the design notes). The mismatch run shows that the LP node's common-mode error, about 1.5 mV sigma from load-to-tail current mismatch, dominates. On the extracted core the 200 Hz gain row under mismatch is still missed; the 2 kHz and 20 kHz rows meet their limits on the 20 seeds.
     - rows lp_gain_*_mismatch and q_*_mismatch (trim, 20 seeds at tt); trim's lp_cm_offset figures
   * - R2
     - The 100 nA follower needs 25 to 33 us of each 100 us to recharge 2 pF from vss, so a waveform-based gain reads 2.5 to 3.5 dB low.
     - serious
     - Gain and THD are taken from lpp - lpn at the end of each track phase (50 coherent samples a period), and the ADC switch is a transmission gate. The thd bench prints the buffer's recovery time.
     - rows function, thd, function_walk_*; thd's recovery_us
   * - R3
     - With gm3 and gm4 inside the drawn integrator, the common-mode loops cannot be opened, and an open gm4 loop makes a true 42 degrees read about 65.
     - serious
     - cmsp and cmsn are ports of lulfilt_ota and lulfilt_integrator, tied only in lulfilt. The cmfb bench builds its own copy of the biquad (lulfilt_open) and opens every sense pair of one node at a time.
     - rows cmfb_pm_bp_* and cmfb_pm_lp_*
   * - R4
     - Span figures printed as a share of the centre pass with a dead vtune.
     - serious
     - The tune bench prints span_up_pct and span_down_pct as changes from the centre.
     - rows vg_span_up and vg_span_down; the planted fault narrow_replica, which reads span_up_pct of 3.6 % and span_down_pct of 10.2 % at tt (tune bench, extracted core, signoff sim on a patched copy)
   * - R5
     - The Gm law left out the follower's body effect, and the replica follower carried I_B - I_T.
     - serious
     - The replica tail carries I_B + I_T (1.5 units of nb). The model fits a and b per corner from the model bench's own block runs.
     - rows model_f0_*
   * - R6
     - The integrator gain A was assumed above 150, which the kit's output conductance does not give.
     - serious
     - M1 at W/L 1.2 gives A of 42.6 to 44 dB (about 135 to 160) at every code and corner of the OTA block run. The gain correction on nbi and the Q ratio on nbq centre the mean.
     - rows lp_gain_* and q_*
   * - R7
     - A strong-inversion buffer source falls into triode at ss, 0 C and 1.62 V.
     - serious
     - vcm is 0.55 V, the follower is W/L 16 (0.80 V source-gate at tt), and the source is W/L 60 in weak inversion. Its drain-source voltage is 0.19 V at ss, 0 C and 1.62 V in the buffer block run.
     - rows function, thd and lp_gain_* at ss_cold
   * - R8
     - Large matched gates load the nodes unequally and add 0.5 to 1.9 pF.
     - serious
     - The MIM of each node was sized from a node-capacitance run so that both totals are 8.0 to 8.1 pF at tt.
     - rows q_* and f0_highest; rows model_f0_* once the model exists
   * - R9
     - The leakage row would read ngspice's gmin and the leg drains, not the switches.
     - serious
     - gmin is 1e-15 in the configuration, each leg is one multi-finger device with shared drains, the switches are W/L 0.2 or less, and each off leg's source is pulled to vdd. The leak bench reads the pb line with every code low.
     - row switch_leakage
   * - R10
     - f0_highest has about 7 % margin once the law is corrected.
     - serious
     - M2 and its replica are W/L 4. The codes trim downward at tt (vtune about -4 mV at the 20 kHz code).
     - row f0_highest
   * - R11
     - With an inverting cell and crossed gm2 and gm4, the poles move into the right half-plane.
     - minor
     - outp is the drain of M1B, so lulfilt_ota is non-inverting, and gm2 and gm4 are wired with crossed inputs.
     - rows startup and function_walk_*
   * - R12
     - ss devices with low MIM lose about 7 degrees of common-mode margin.
     - minor
     - The PMOS loads and the cmy diode are W/L 1, which puts the BP node's margin at 63 to 75 degrees at tt.
     - the cmfb bench at the crossing ss, 0 C, 1.62 V with low res and cap (Corner crossings)
   * - S1
     - M1 has only its gate-source voltage as drain-source voltage, so at ff, 70 C and the 200 Hz code it could leave saturation.
     - serious
     - M1 at W/L 1.2 keeps 0.21 V (7 Ut) of drain-source voltage at ff, 70 C, 0.74 nA, and the tail keeps 0.12 V at ss, 0 C, 74 nA, in the OTA operating-point run. The OTA block run gives A of 42.6 dB at ff, 70 C, 0.74 nA.
     - rows lp_gain_* and q_* at ff_hot and ss_cold
   * - S2
     - One drawn integrator cannot hold the two MIM sizes that the nodes need.
     - serious
     - The integrator's MIM pair (6.5 pF) is sized for the BP node, and lulfilt adds a 0.9 pF pair on the LP node. The cmfb bench's copy carries the same pair.
     - rows q_*; the extracted runs once the core is drawn
   * - D1
     - The kit's models are binned by finger width, so an M1 drawn as 6 um fingers falls in another bin than a 12 um schematic device, and the extracted integrators no longer match the schematic transconductors or the vtune replica.
     - serious
     - Every matched device is written finger by finger in its schematic exactly as it is drawn: M1 as two 6 um fingers in all four transconductors and in the replica follower, M2 as two 22 um fingers a half, the tails as two 24 um fingers. The schematic rows were rerun; the figures before and after are in the design notes.
     - every row of signoff/lulfilt.toml on the extracted core; LVS of signoff/lulfilt_integrator.toml
   * - D2
     - a and b of the Gm law both scale with n·Ut/I_B, so a model that moves only the exponent with temperature has a flat f0 over temperature.
     - serious
     - The model fits a/T and b/T per code and n from the vtune slope, and the model bench fits at 0 C and predicts 70 C at each process corner (f0_err_70c_from_0c_*_pct). The prediction reads 5.8 to 8.2 % low because I_B rises 2.8 to 9.2 % from 0 C to 70 C in the block runs, which a fit at one temperature cannot see. The datasheet states it.
     - rows model_f0_*; the model bench's f0_err_70c_from_0c_*_pct and ib_rise_0c_to_70c_*_pct at every corner
   * - D3
     - Block runs biased from a bench diode miss the leg mirror's copy error of about 16 %.
     - serious
     - The model bench's block runs take nb, nbq, nbi and vg from lulfilt_bias and lulfilt_vgbias with iref at 10 nA and the code pins set, and print I_B (ib_*_na) from a copy of one tail half beside the fit.
     - rows model_f0_* at every corner
   * - D4
     - A dummy that abuts M1's outer diffusion spans two nets and is not dropped by LVS.
     - minor
     - Every row of the drawn core ends on vss diffusion, or its dummies have their own diffusion with every terminal on vss.
     - lvs of signoff/lulfilt_integrator.toml
   * - D5
     - A hand-edited draft of the core's limits differed from the locked file.
     - minor
     - The locked files are copied only with rsync from the lock.
     - the lock check of both configurations
   * - B1
     - The trim searches judged gain and Q wherever the bisection ended, so a corner or seed whose target f0 lay outside the vtune span would be judged at a rail and could pass.
     - serious
     - The trim and thd benches measure f0 at the trimmed setting and void the run when it lies more than 0.5 % from the target. A case patch that moves the 20 kHz target to 40 kHz voids the trim run (design notes).
     - every row of the trim and thd benches; tests/cases/trim_out_of_reach.patch
   * - B2
     - The README's results table was made by a project script with its own TOML parser that decided met or missed, which judged every row a second time.
     - serious
     - The generator and its cases were deleted. `make results` splices signoff's own spec/table.md into the README unchanged.
     - the README's results section
   * - B3
     - The leak bench took its figure from an operating point and showed nothing of its convergence, so a failed point that fell back to ngspice's short transient would have been judged.
     - serious
     - Each operating point is held for 50 ms in a transient, and the run is void if pb's load current drifts by more than 1 %.
     - row switch_leakage (drift figures printed by the leak bench)
   * - B4
     - pb was a port of lulfilt_ota and lulfilt_integrator with no net inside, which a drawn pin would turn into an LVS fault.
     - minor
     - pb was removed from both cells and from every instance.
     - lvs of signoff/lulfilt_integrator.toml
   * - B5
     - The transconductor carried estimated wire loads, which LVS refuses in a drawn cell's schematic.
     - minor
     - The loads were removed, and the extraction now carries the wiring of both drawn cells (design notes).
     - pex of signoff/lulfilt_integrator.toml
