Design review
=============

The plan was reviewed before any design work by reading the requirements, the plan and the locked limits, and by hand calculation from the kit's model files. A second reading of the plan against the specification added two cases (S1 and S2). Nothing was simulated in either review. Before the core was drawn, the plan's drawn core and model were reviewed the same way (D1 to D5), and a reading of the first build's benches, scripts and netlists added B1 to B5. Revision 3 of the plan was reviewed by hand (E1 to E5). Two changes that revision 3 does not cover were each reviewed by simulation before they were drawn, from the specification, the plan and the proposed netlists alone: the power-on kick and code legs of the bias mirror (K1 to K8), and a split reference in the DDA pairs, whose fault F1 led to the averaged reference that the design carries (F1 to F4). Revision 4 of the plan, which adds the background f0 tuning loop, was reviewed by hand before any loop design (G1 to G11). The loop's interface, which adds the pbuf pin and fixes the controller's phases, was reviewed by hand from the specification and the plan alone before the pins were drawn (L1 to L7). The table keeps each finding, the fix that the design carries, and the row or run that covers it. Where a row is still missed, it stands in the pending list of the sign-off configuration.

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
   * - E1
     - A compensation pair from the outputs to a common steering node loads every output by its full value for a differential signal, which would push Q past 1.1 and f0_highest below 20 kHz.
     - serious
     - No compensation pair is used. The common-mode offset was cut with the first two levers of the plan (codes re-centred, DDA at 3 I_B with a three-unit cmy diode), so the loop keeps one stage and the nodes carry no pair.
     - rows q_* and f0_highest at every corner (whole run of signoff/lulfilt.toml)
   * - E2
     - A two-stage common-mode loop on an 8 pF output needs large Miller capacitance and loses its margin to the right-half-plane zero.
     - serious
     - The loop stays single-stage. The three-unit cmy diode at 3 I_B moves the cmy pole up, and the BP margin at the 20 kHz code is 68.8 degrees at ff_cold against 57.7 degrees before.
     - rows cmfb_pm_* at every code and corner, and core_cmfb_pm on the redrawn cell
   * - E3
     - f0 follows vtune less the driver's common mode, which no bench varied, so a driver a few mV off vtune's reference could break f0_lowest or f0_highest.
     - serious
     - vtune is given against the input's common mode with a driver tolerance of 5 mV, and the span is vcm - 60 mV to vcm + 60 mV. f0 moves by -1.35 % per mV of input common mode (tune bench, 2 kHz code, vtune = vcm, tt). The benches carry an incm parameter that moves the input against vtune's reference.
     - range bench at ss_hot and ff_cold with incm = +5 and -5 mV: f0_lowest 70.5 Hz, f0_highest 24.4 kHz (design notes, vtune span for codes on target)
   * - E4
     - A compensation pair limits the common-mode slew during start-up.
     - serious
     - No pair is used. Start-up was slowed instead by the lower code current of the re-centred codes, and a power-on kick in lulfilt_bias now settles both nodes within 0.1 ms.
     - row startup at every corner, and the crossing runs
   * - E5
     - The LP node's offset target is not reached at the sizes the plan named, and the single-stage offset is 2·n·Ut·e.
     - minor
     - The offset sigma is 1.38 mV at the 200 Hz code (20 seeds), above the plan's 0.9 mV, but the gain's slope on it fell with the re-centred codes and the ratio of gm1's tail to gm4's no longer passes through the bias copies, so the LP gain sigma is 0.148, 0.157 and 0.122 dB. A 100-seed draw is recorded in the design notes.
     - rows lp_gain_*_mismatch; the 100-seed draw of the trim bench (design notes)
   * - K1
     - The power-on kick adds a drain junction to pb, and with ngspice's default gmin of 1e-12 S the leak bench would read 5.70 pA against a limit of 5.13 pA at ss, 70 C.
     - serious
     - signoff/lulfilt.toml sets gmin to 1e-15 for every simulation, so the leak bench reads the junctions and not gmin.
     - row switch_leakage, at most 0.64 % (whole run)
   * - K2
     - A leak transient started from a supply ramp would read the kick's charge on nb for tens of ms.
     - minor
     - The leak bench starts from the DC solution, where xhold holds k at vss.
     - row switch_leakage
   * - K3
     - The kick fires only on a supply ramp, so a code raised after an idle period with every code low gets none and settles in 16.7 ms at ss, 0 C, 1.62 V.
     - minor
     - None. The figure is inside the 20 ms limit, and the case is stated in the datasheet's application information.
     - reviewer's run of the startup case idle, then code0, at ss_cold (not a project bench)
   * - K4
     - A supply step within the range fires a partial kick, so nb overshoots by 7 mV and settles in 4 ms at ff, 70 C.
     - minor
     - None. The filter recovers within 7.7 ms from a dip to 0 V (reviewer's runs), and the datasheet states the behaviour.
     - reviewer's supply-step runs (not a project bench)
   * - K5
     - The short leg2 does not track the reference across corners, so the 20 kHz code spreads more and f0_highest at the crossing ff, 70 C, 1.98 V with high passives had 7 % margin at vtune = vcm + 40 mV.
     - minor
     - The span is now vcm + 60 mV at the top. The crossing runs show the figure.
     - range bench at x_ff_hot_high (Corner crossings)
   * - K6
     - Leg1 of nine units at nref = 20 left the 2 kHz code 0.7 mV of span at ss_hot with the driver tolerance.
     - minor
     - The design uses nref = 25 and a fourteen-unit leg1, and the span is 60 mV either side.
     - row vg_span_* and the trim bench at ss_hot
   * - K7
     - With nbi gone nothing corrects the LP gain's mean for the LP node's systematic offset.
     - minor
     - None needed. The mean LP gain over the 20 seeds is +0.008, -0.016 and -0.084 dB at the three codes, and the corner rows lie within -0.17 and +0.19 dB.
     - rows lp_gain_* and lp_gain_*_mismatch
   * - K8
     - Three comments in lulfilt_bias were wrong, among them that xkick leaks far less than the legs.
     - minor
     - The comments were rewritten, and xkick was lengthened to 8 um to halve its off current.
     - reading of ip/lulfilt_bias.spice
   * - F1
     - Two weak-inversion reference fingers on inp and inn average through the exponential, so every node's common mode carries a ripple at twice the tone and THD falls to -35 to -42 dB at 60 mVpp.
     - serious
     - lulfilt_average averages the input pair in voltage through two 2.87 MOhm poly resistors with a 1 pF MIM on the average, and every cmrp and cmrn takes that node.
     - row thd at every corner (-55.8 dB worst, whole run)
   * - F2
     - The same ripple moves the LP gain and f0 with the signal level.
     - minor
     - Fixed with F1.
     - rows function and thd (whole run)
   * - F3
     - Mismatch between reference fingers on inp and inn lets the input into the common mode.
     - minor
     - Fixed with F1. The resistor pair's ratio error of about 0.5 % is the remaining term.
     - row thd; the 100-seed draw of the trim bench
   * - F4
     - The DDA at 3 I_B draws 2.10 uA at the 20 kHz code against the plan's budget of 1.7 uA.
     - minor
     - Kept, since the offset and the margin need it. The row's limit is 2.5 uA.
     - row supply_current (2.10 uA at tt for the filter alone, in the whole run before the loop; 2.30 uA for lulfilt_tuned with the loop running, make test at commit 56b04f7)
   * - G1
     - A half-scale copy carries the mismatch of half the area, so the copy-to-filter term is 1.7 to 2.7 % sigma and the worst of 20 seeds near 7 % with the fixed terms.
     - serious
     - lulfilt_refint is the filter transconductor's signal path finger for finger, in the same model bins, with the filter's MIM pair and a lighter common-mode loop of its own.
     - row loop_f0_20k_mismatch (lock bench, 20 kHz code, 20 fixed seeds at tt)
   * - G2
     - Bang-bang tracking dithers f0 by one packet, about 300 uV at the LP output for a tone near f0.
     - serious
     - Two thresholds K·dV·(1 +/- w) with w = 0.35 %, and no packet inside the window.
     - rows lp_shift_dc and lp_shift_tone (tuned bench, tt); packets_in_lock of the lock bench
   * - G3
     - With N = 1 at the 20 kHz code the chop falls on a falling edge, so the offset's cancellation follows the clock's duty cycle.
     - serious
     - N = 2 at the 20 kHz code with the step dV/2; every chop, start and end of T falls on a rising edge, which the controller's self-checking bench checks at every edge.
     - row logic_bench; lock bench at the 20 kHz code with clk at 30 % and 70 % duty cycle (design notes)
   * - G4
     - The hold node's leakage rule of a tenth of a packet per 20 ms needs 180 pF.
     - serious
     - Half a packet per decision at the 200 Hz code, about 18 pF, one share switch on the hold node (see L3).
     - row hold_drift (pump bench, 200 Hz code, every corner)
   * - G5
     - Lock and acquisition do not recover after auto was low or clk stopped.
     - serious
     - A rising auto or a code change restarts acquisition, lock is low while auto is low, four decisions of one sign drop lock and double the packet.
     - row logic_bench (auto, clock gaps, hold node pushed past the span)
   * - G6
     - The copy's inputs sit at icm while the filter's transconductors see nodes 1.4 to 1.9 mV above it, which puts the filter's f0 about 2.5 % below the copy's.
     - serious
     - K carries the mean of the term, set from the copy's runs against the filter's trimmed vtune.
     - rows loop_f0_2k and loop_f0_20k (every corner), and loop_f0_200 (tt, in the loop configuration outside CI)
   * - G7
     - Lock time was budgeted from twelve decisions, but a halving level can take two.
     - minor
     - Budget from the worst start: about 27 decisions.
     - lock bench prints decisions_to_lock; logic bench's worst decisions from 13 starts at each code. On the transistors the 20 kHz code needs 12 to 44 decisions from reset over the corners and the 20 fixed seeds, and 7 to 41 over a further draw of 100 seeds with seed 31, more than the budget, because of L4 (design notes)
   * - G8
     - The supply sum left out the copy's CMFB, and the packet was sized at the centre of vtune.
     - minor
     - Supply judged with the loop running; packet about 0.2 mV.
     - row supply_current (supply bench, lulfilt_tuned with auto high); lock bench at ff_hot and ss_cold
   * - G9
     - Every nA of net ladder current into icm moves f0 at lock by about 1.9 %.
     - minor
     - The ladder's centre is servoed to icm through gates only.
     - row ladder_icm_current (ladder bench, every corner); the lock bench's icm_offset_mv
   * - G10
     - With no code pin high the copy is unbiased, so coarse packets drive the hold node to a rail.
     - minor
     - The controller holds rst_int high and sends nothing while the code is not one-hot.
     - row logic_bench (code 000 and two codes high)
   * - G11
     - At lock the copy's outputs swing about +/-75 mV a side, which eats the followers' drain-source voltage at ff and 70 C.
     - minor
     - K·dV kept near 150 mV; the loss at ff_hot is shown.
     - refint bench at ff_hot (design notes); row loop_f0_2k at ff_hot
   * - L1
     - With hold released at the start of the reset period, the copy's output current runs through the closed reset switch, so integration starts from Gm·vin·R_on (0.2 % of f0 per 100 kOhm at the 20 kHz code).
     - serious
     - hold stays high from the end of T through the reset period and falls with rst_int at the start of T.
     - row logic_bench (interface table at every edge); lock rows
   * - L2
     - While hold is high the input step still drives the copy's outputs, which are open, so they reach a rail every decision and pull on nb and vg, which the filter shares.
     - serious
     - A switch on the transconductor's side of the output chopper shorts its outputs while hold is high.
     - refint bench; rows lp_shift_dc and lp_shift_tone
   * - L3
     - Three to five junctions on the hold node drift it by 0.8 to 1.3 packets a decision at the 200 Hz code and 70 C, so two decisions in a row never land in the window.
     - serious
     - One share switch on the hold node, a complementary pair with half-size dummies, with the size switches on the bank side; the clear switch and the auto mux are complementary pairs, so the node carries balanced n and p junctions.
     - row hold_drift (pump bench, 200 Hz code, every corner)
   * - L4
     - The packet capacitors recharge from the ladder at the first instant of integration and rob the step of up to 5 % after a coarse packet.
     - minor
     - Not made in this first cut. The pump charges only the selected group, from the taps through 0.5 pF reservoirs that rest on the taps, so the taps see a small part of each packet's charge. After a 64-unit packet thp1 - thn1 still falls from 120 mV to 86 mV and is 5 % low at the next strobe, recovering with a time constant of about 0.2 ms (lock bench, 20 kHz code, ff_hot, waveforms written from a copy of its transient deck). This slows acquisition at the 20 kHz code and let one seed of 20 raise lock early (design notes). The change stays open.
     - lock rows at the 20 kHz code; the 100-seed draw with seed 31 (design notes, "Lock under mismatch")
   * - L5
     - Packet references at the thresholds (about 75 mV) lie only 15 mV outside the vtune span, so the step varies 0.2 to 1.8 times over the span.
     - minor
     - Not made in this first cut. The packet is 0.12 to 0.29 mV a unit over the span and the corners (pump bench), against 0.2 mV. Taps near icm +/- 150 mV would keep a single unit within +/-25 % (pump bench at tt and ff_hot on a variant that is not committed). The loop locks with the wider spread, so the change stays open.
     - pump bench, packet size over the span (design notes)
   * - L6
     - A 6/1 copy of the 7.4/1 pbuf diode carries about 8.1 nA, not 10 nA.
     - minor
     - The loop's copies stay 6/1 units, and their currents are stated as measured: the ladder's string carries 2.5 nA through four units in series, and each comparator stage about 3.5 nA.
     - ladder and comparator benches (design notes)
   * - L7
     - strobe fell on the edge at which the controller samples the comparators, and the outputs' reset values were not stated.
     - minor
     - strobe runs from fN to f(N+1); under rst_n rst_int, hold and clear are high and every other output low; code and auto pass a two-flop synchroniser.
     - rows logic_bench and logic_reset
