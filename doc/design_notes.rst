Design notes
============

Each entry is a failure met while designing, with its cause and the fix that the design now carries. Figures name the run that made them. "OTA block run" is an ngspice run of one lulfilt_ota driving 8 pF per side, with its bias lines from a diode and the real lulfilt_vgbias. "Node-capacitance run" injects a differential current into one node of the biquad at 300 kHz and reads the node's capacitance from its admittance.

Transconductor
--------------

Q 8 % high at the 2 kHz code with 480 um2 followers
   The OTA block run at tt showed 2.3 degrees of excess phase at the unity-gain frequency (1.4 degrees at 0.74 nA, 3.8 degrees at 74 nA), and the biquad's Q read 1.055 where the finite gain alone gives 0.98. The cause is M1's gate-source capacitance (1.2 pF at 7.4 nA, read from the device's operating point), which carries input current into the source node and lags the channel current. M1 was cut to W = 12 um, L = 10 um, which keeps W/L 1.2 and so the same drain-source voltage. The excess phase fell to 0.06, 0.23 and 0.49 degrees at the three codes.

Q spread over the codes by the sense gates
   With 480 um2 CMFB sense devices the BP node carried three pairs of large, bias-dependent gates against one on the LP node, and Q ran from 0.954 at the 200 Hz code to 1.005 at the 20 kHz code (biquad AC run, tt, ideal bias lines). The sense devices were cut to 120 um2 and the MIM rebalanced, which brought the spread to 0.966 to 0.990.

Common-mode margin of 44 degrees with W/L 0.2 loads
   The PMOS loads and the cmy diode were W = 4 um, L = 20 um, in strong inversion at the 20 kHz code, and their gate capacitance put the common-mode loop's second pole near crossover. The cmfb bench at tt read 60, 50 and 44 degrees on the BP node at the three codes. W/L 1 devices (4 um by 4 um) raised this to 81, 78 and 73 degrees.

Gain spread under mismatch from the LP node's common mode
   In the 20-seed mismatch run of the trim bench at tt the LP gain spread with sigma 0.26 to 0.48 dB, which misses the 0.5 dB limit. The gain follows the LP node's common-mode offset at 0.17 dB per mV (correlation 0.95 over the 20 seeds), and the offset itself has a sigma near 2 mV. A single-stage CMFB corrects a relative load-to-tail current error e only to an offset of 2·n·Ut·e, which is about 68 mV times e, so a 3 % PMOS mirror error gives 2 mV. Three attempts were recorded, all on the trim bench at tt with 20 seeds:

   1. PMOS loads and diodes 4 um by 4 um: gain sigma 0.48, 0.37 and 0.26 dB at the 200 Hz, 2 kHz and 20 kHz codes, offset sigma 2.5 mV.
   2. PMOS 8 um by 8 um: gain sigma 0.30, 0.25 and 0.18 dB, but a systematic offset of +2.7 mV from the loads' drain-voltage difference and a BP margin of 52 degrees at the 20 kHz code.
   3. r = 1 (I_T = I_B) with PMOS 6 um by 6 um: gain sigma 0.36, 0.29 and 0.21 dB. The slope did not change, because the trim restores the same Gm and so the same share of M2 in it.

   The design keeps 6 um by 6 um PMOS devices with r = 2, whose BP margin is 63 to 75 degrees at tt. At the trimmed setting M2 carries about 60 % of 1/Gm, which sets the slope. The next step is to centre the codes below their targets with a smaller r, so that the trim moves vtune upward and M2's share falls, while f0_highest keeps its margin.

   With the core drawn and extracted (27.75 um MIM units), the same 20-seed run (trim bench, tt, signoff sim of signoff/lulfilt.toml) gives LP gain from -0.489 to +0.538 dB at the 200 Hz code (sigma 0.30 dB, two seeds outside, worst at sample 6), -0.378 to +0.395 dB at 2 kHz and -0.363 to +0.207 dB at 20 kHz. The LP node's common-mode offset is +1.9 mV at tt with no mismatch and spreads from -1.9 to +5.5 mV (sigma 1.8 mV) over the seeds at the 200 Hz code. The drawn devices are renumbered in the extraction, so each seed draws a different mismatch than in the schematic run, and the 2 kHz and 20 kHz rows now meet their limits on these 20 seeds while the 200 Hz row does not. The cause is unchanged.

LP gain spread under mismatch, second round
   The entry above left the 200 Hz row missed. The plan's levers were tried in their order, each on the trim bench at tt with the 20 locked seeds (`signoff sim signoff/lulfilt.toml trim --corner tt`, schematic runs marked as such). For each run the LP gain was regressed on the LP node's common-mode offset over the seeds. The slope gives the offset's share, and the residual is what the offset does not explain.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - LP gain sigma, 200 Hz, 2 kHz, 20 kHz
        - Offset sigma, 200 Hz
        - Residual, 200 Hz
        - BP margin, 20 kHz, ff_cold
      * - Input as reference, nothing else (extracted core)
        - 0.305, 0.243, 0.177 dB
        - 1.82 mV
        - 0.130 dB
        - 57.7 deg
      * - 1. Codes re-centred, 200 Hz and 2 kHz within 10 % (extracted core)
        - 0.256, 0.205, 0.175 dB
        - 1.86 mV
        - 0.124 dB
        - 58.1 deg
      * - 2a. DDA at 2 I_B, two-unit diodes, 6/6 units (schematic)
        - 0.300, 0.256, 0.221 dB
        - 1.30 mV
        - 0.157 dB
        - 69.8 deg
      * - 2b. DDA at 2 I_B, 8.5/8.5 units (schematic)
        - 0.251, 0.225, 0.196 dB
        - 1.05 mV
        - 0.157 dB
        - 57.7 deg
      * - 2c. DDA at 2 I_B, 6/12 units (schematic)
        - 0.253, 0.227, 0.198 dB
        - 1.03 mV
        - 0.160 dB
        - 56.6 deg
      * - 2d. DDA at 3 I_B, three-unit diodes, 6/6 units (schematic)
        - 0.212, 0.191, 0.168 dB
        - 0.99 mV
        - 0.168 dB
        - 74.6 deg
      * - 2e. DDA at 3 I_B, 6/12 units (schematic)
        - 0.198, 0.182, 0.161 dB
        - 0.83 mV
        - 0.166 dB
        - 63.1 deg
      * - 3. 2d with gm1 on nb, codes on target (schematic)
        - 0.154, 0.127, 0.126 dB
        - 1.27 mV
        - 0.071 dB
        - 74.5 deg
      * - Final design, with the averaged reference (extracted core)
        - 0.148, 0.157, 0.122 dB
        - 1.38 mV
        - 0.087 dB
        - 68.8 deg

   The schematic baseline for the second lever (DDA at I_B, re-centred codes) read 0.281, 0.218 and 0.192 dB with an offset sigma of 2.00 mV and a residual of 0.144 dB. The DDA changes cut the offset as expected, but the gain sigma stayed near 0.2 dB, because the residual was as large as the offset's share. The residual is the ratio of gm1's tail current on nbi to gm4's on nb. gm1's M2 sees its own tail current through M1's gate-source voltage, so Gm1 follows that ratio fully, not by the followers' share alone, and the ratio carried the mismatch of two PMOS copies and two NMOS diodes in the bias mirror (about 1.7 % sigma, 0.15 dB). Copies of four times the area cut the residual only to 0.128 dB (schematic) and loaded pb and nb so heavily that start-up slowed. gm1 was moved onto nb with the other transconductors, which removes the copies from the ratio, and nbi was dropped from lulfilt_bias. The correction that nbi had carried was -0.5 % at tt and is not needed, since the mean LP gain over the seeds is within 0.02 dB of zero at the 200 Hz and 2 kHz codes. The DDA runs at 3 I_B with 6/6 units (2d), which costs 0.45 uA of supply current at the 20 kHz code (2.10 uA in all, supply bench, tt) and gained 17 degrees of margin on the schematic, of which the averaged reference below gives back 6. The final design's 2 kHz code trims 9 mV below the centre of vtune for its THD (see below), which raises its slope, so its sigma is above the 200 Hz code's.

   A draw of 100 seeds other than the locked run's, on the extracted core::

      $ signoff sim signoff/lulfilt.toml trim --corner tt --samples 100 --seed 7 -j 6 --out build/runs/draw100

   .. list-table::
      :header-rows: 1

      * - Code
        - LP gain sigma
        - Mean
        - Least, greatest
        - Outside +/-0.5 dB
        - LP node offset sigma
      * - 200 Hz
        - 0.169 dB
        - +0.002 dB
        - -0.412, +0.441 dB
        - 0 of 100
        - 1.19 mV
      * - 2 kHz
        - 0.173 dB
        - -0.018 dB
        - -0.418, +0.450 dB
        - 0 of 100
        - 1.05 mV
      * - 20 kHz
        - 0.134 dB
        - -0.089 dB
        - -0.399, +0.268 dB
        - 0 of 100
        - 1.13 mV

   No sample of the 300 lies outside +/-0.5 dB, against 27 of 300 for the second build's draw. The design target of at most 0.15 dB sigma at each code is missed at the 200 Hz and 2 kHz codes (0.169 and 0.173 dB). In this draw the LP node's offset explains 0.14 dB of the 200 Hz sigma (slope 0.117 dB per mV), and the residual of 0.095 dB is the followers', degeneration devices' and tails' own mismatch between gm1 and gm4. Q over the same draw lies between 0.952 and 1.084. Meeting 0.15 dB would need the offset below about 0.8 mV, which the plan's third lever (gain ahead of the loads) or PMOS units of twice the area with a second PMOS row would give. Neither was tried, because the rows are met with margin and both cost the common-mode margin that the averaged reference already spends.

   The same draw with seed 11 on the drawn macro, where every device of the filter is its own instance in one flat extraction::

      $ signoff sim signoff/lulfilt.toml trim --corner tt --samples 100 --seed 11 -j 5 --out build/draw100

   .. list-table::
      :header-rows: 1

      * - Code
        - LP gain sigma
        - Mean
        - Least, greatest
        - Outside +/-0.5 dB
        - LP node offset sigma
      * - 200 Hz
        - 0.206 dB
        - -0.018 dB
        - -0.619, +0.397 dB
        - 1 of 100
        - 1.37 mV
      * - 2 kHz
        - 0.210 dB
        - -0.031 dB
        - -0.641, +0.412 dB
        - 1 of 100
        - 1.21 mV
      * - 20 kHz
        - 0.162 dB
        - -0.103 dB
        - -0.549, +0.245 dB
        - 1 of 100
        - 1.31 mV

   One sample (110035) lies outside +/-0.5 dB at all three codes, with the LP node 1.83 mV below the input's common mode at the 200 Hz code. At that code the offset explains 0.18 dB of the sigma (slope 0.130 dB per mV) and the residual is 0.10 dB, as in the draw on the drawn core, so the rise comes from a larger spread of the LP node's offset (1.37 mV against 1.19 mV) and a steeper slope, not from a new source. Q lies between 0.965 and 1.066 over the draw. The locked 20 seeds pass (worst -0.359 dB), but a yield near 99 % at the 0.5 dB limit is the row's real margin, and the offset levers above remain the way to raise it.

Feedthrough of the input through the DDA tail nodes
   With every cmrp on inp and every cmrn on inn, as the plan has it, the low-pass response stopped falling near -40 dB: -42.1, -38.1 and -35.9 dB at 30 times f0 at the three codes, against -57.2, -55.7 and -56.4 dB with a fixed reference (trim bench, tt, schematic). The model's f0 read 2.5 to 3.3 % below the transistors at every corner and missed model_f0_2k at ff_cold (-3.26 %). The cause is the tail node of each DDA pair. It follows the average of its two gates, so it moves with the input on the reference gate, and the sense gate's gate-source capacitance carries that into the output node as a capacitive path from the input. Splitting each pair's reference side into a finger on inp and a finger on inn removed the feedthrough but put THD at -35 to -42 dB, because two weak-inversion fingers average through the exponential and add n·Ut·ln cosh(vid/(2·n·Ut)) to every node's common mode, a ripple of 1.6 mV at twice the tone at 60 mVpp. lulfilt_average now averages the input pair in voltage with two 2.87 MOhm poly resistors and a 1 pF MIM, and every cmrp and cmrn takes that node. The response at 30 times f0 is back to -57.2, -55.7 and -56.5 dB, the model is within 1.5 % at tt, THD is at most -55.8 dB over the five corners, and the LP gain moves by 0.017 dB for 5 mV of input common mode (trim and thd benches, signoff sim, schematic, and the whole run of signoff/lulfilt.toml).

Triode MOS stacks as the input average
   The first voltage average used two stacks of nfet_01v8 (0.42 um by 20 um, gate on vdd) from inp and inn to icm, 30 devices and then 10 devices a side, so as to avoid the kit's slow high-value poly resistor. At ss_cold and ss_hot every gmin and source stepping failed and the operating point could not be found, which voided the trim and thd runs there (signoff sim of trim, thd and range at the five corners, schematic). The kit's res_xhigh_po_0p35 resistors with the 1 pF MIM converge at every corner and are what lulfilt_average carries. They lengthen the whole run of signoff/lulfilt.toml from about 4.5 to 6.5 minutes.

Poly resistor silent in .noise
   A lone res_xhigh_po_0p35 of 500 um (2.87 MOhm at tt) read 1.9 nV per root hertz in ngspice's .noise, where its thermal noise is 218 nV per root hertz (ngspice run of the kit's model at tt). The two averaging resistors therefore make no noise in the dr bench. Their noise current reaches each input at about 0.8 nV per root hertz through the 10 kOhm source, against the source's own 12.9 nV, so the dynamic range figure leaves out less than 0.01 dB.

Off-leg leakage of the re-centred codes
   Re-centring the 200 Hz code lowers its branch current, and the leakage row is a share of it. Leg2 of 100 unit fingers put 3.1 pA of the 4.8 pA on pb at ss, 70 C (leak bench with its drain junction removed, 1.7 pA). Leg2 is now two 9 um long fingers, whose shared drain is a third of the unit fingers' junction. With nref = 25 the row reads at most 0.65 % (whole run, ss_cold at 70 C), against 0.69 % before at a 1.7 times larger branch current. A 5 um long leg2 carried twice its unit count, and a 4.3 um finger width fell into another model bin and carried a third of it, so the length was raised with the width held in the bin of the 7.9 um finger.

Vg bias copy on a wider pb diode
   With the pb diode widened to 80 um for the bias-mirror attempt, every code missed its trim target (f0 4 to 12 % low at vtune = vcm + 40 mV). The Vg bias copies I_T from pb with a fixed 10 um device, which became an eighth of the diode instead of a half, so r rose fourfold. The copies went back to the 20 um diode with the rest of that attempt.

Start-up with the lower code current
   With the 200 Hz code's current cut by the re-centring and more tail gates on nb, start-up took 27 ms at ss_cold and 19 ms at tt (startup bench, schematic). nb did not rise for 8 ms, because pb and nb charge at the code's 0.4 nA, and then the LP node slewed for 10 ms at its net I_B. A power-on kick in lulfilt_bias lifts a node k with the supply through 0.2 pF, pulls pb down through xkick until nb is up, and ends when xdone empties k. Both nodes now settle within 0.1 ms at every corner (whole run). Note that the kick fires only on a supply ramp. A code raised after an idle period with every code low settles in 16.7 ms at ss_cold (review finding K3).

vtune span for codes on target
   With the codes on their targets at tt, the 200 Hz code needed more than +40 mV at ss_hot (f0 7 % short at the top of the span) and the trim and thd runs there were void. The codes move by -19 to +48 mV about tt over the corners, so the span is now vcm - 60 mV to vcm + 60 mV, and the benches search and measure at its ends. With the driver's common mode 5 mV off vtune's reference, f0_lowest is 70.5 Hz at ff_cold and f0_highest 24.4 kHz at ss_hot (range bench, `signoff sim signoff/lulfilt.toml range --corner ss_hot,ff_cold --at incm=0.005,-0.005,0`).

THD of the 2 kHz code near the centre of vtune
   With the 2 kHz code on its target, THD at 60 mVpp was -50.6 dB at ss_cold and -51.8 dB at ss_hot (thd bench, whole run), where the code trims at +17 and +42 mV. The degeneration's share s of 1/Gm is set by I_B/(f0·C), and a smaller share puts more of the input across the weak-inversion followers. Leg1 was raised from 11 to 14 units, so the 2 kHz code trims at -9 mV at tt. THD is then -56.3 dB at ss_cold and -56.8 dB at ss_hot (thd bench, schematic), and the 2 kHz code's LP gain sigma rises to 0.157 dB.

Model bins of the matched devices
   The kit's MOS models are binned by finger width, and nfet_01v8_lvt changes bin at 7 um, so M1 drawn as two 6 um fingers would not be the 12 um device of the first schematic. Every matched device is now written finger by finger in its schematic, exactly as it is drawn: M1 as two 6 um fingers, each half of M2 as two 22 um fingers, each tail as two 24 um fingers, in all four transconductors, and the replica follower, replica M2 and replica tail of lulfilt_vgbias the same way. The transconductor's estimated wire loads (10 fF on each output, 3 to 10 fF on sa, sb, sm, cmx, cmy, dt1 and dt2) left its schematic at the same time, because LVS refuses ideal elements in a drawn cell. The whole run of signoff/lulfilt.toml on the schematic moved as follows (least and greatest over the five corners, or over the 20 seeds at tt):

   .. list-table::
      :header-rows: 1

      * - Row
        - Before the split
        - After the split
      * - lp_gain_200
        - -0.097 to 0.281 dB
        - -0.031 to 0.308 dB
      * - lp_gain_2k
        - -0.148 to 0.176 dB
        - -0.088 to 0.198 dB
      * - lp_gain_20k
        - -0.177 to 0.050 dB
        - -0.145 to 0.065 dB
      * - lp_gain_200_mismatch
        - -0.465 to 0.760 dB
        - -0.483 to 0.711 dB
      * - lp_gain_2k_mismatch
        - -0.391 to 0.557 dB
        - -0.366 to 0.482 dB
      * - lp_gain_20k_mismatch
        - -0.350 to 0.314 dB
        - -0.323 to 0.257 dB
      * - q_200, q_2k, q_20k
        - 0.974 to 1.034
        - 0.969 to 1.028
      * - f0_lowest
        - 174.9 Hz at ff_cold
        - 178.6 Hz at ff_cold
      * - f0_highest
        - 21.9 kHz at ss_hot
        - 21.76 kHz at ss_hot
      * - cmfb_pm_bp_20k
        - 58.55 degrees at ff_cold
        - 58.67 degrees at ff_cold
      * - startup
        - 15.0 ms at ss_cold
        - 14.9 ms at ss_cold
      * - thd
        - -61.95 dB at ss_hot
        - -61.19 dB at ss_hot

   The mismatch rows also move because the seeds now fall on more instances, so each device draws anew. lp_gain_2k_mismatch is met in this draw (worst 0.482 dB at tt sample 16) with no change in its cause, which the entry on the LP node's common mode above describes.

Trim searches that end off target
   The trim and thd benches bisect vtune within its span and then measured gain and Q wherever the search ended. A target outside the span would have been judged at the rail. Both benches now measure f0 at the trimmed setting and void the run, by a measure that fails and is then used, when f0 lies more than 0.5 % from its target. The case patch tests/cases/trim_out_of_reach.patch moves the 20 kHz code's target to 40 kHz. On a copy of the project with it applied, `signoff sim signoff/lulfilt.toml trim --corner tt --samples 0` printed f0_error_20k_pct = -29.9 (the code reached 28.0 kHz at the top of vtune), and every row of the trim bench came out not measured, with the run voided by ngspice's error.

Bias
----

Model bin at the 0.42 um width edge
   A 4.2 um leg of ten fingers stopped ngspice with "could not find a valid modelname", because its finger width rounds below the bin edge of nfet_01v8_lvt. The leg unit is now a 0.45 um finger.

Off-leg leakage through the leg's own channel
   With only a switch at each leg's source, the off leg's source floated up and its channel fed the source junction and the switch. pb drew 10.2 pA with every code low at ff, 70 C, about 1.0 % of the 200 Hz code. A small PMOS now pulls each off leg's source to vdd, which leaves only the drain junctions on pb (0.51 to 0.69 % at 70 C over the process corners).

pbuf 16 % high
   The NMOS copy of the reference that feeds pbuf sits at about 1 V of drain voltage against the reference diode's 0.36 V, and carried 11.6 nA. The pbuf diode was widened to 7.4 um, which gives 100.6 nA per buffer source at tt.

Leakage figure from an unchecked operating point
   The leak bench took its figure from two operating points and showed nothing of their convergence. A failed point that falls back to ngspice's transient of 10 us would leave pb, which settles over tens of ms at pA currents, unsettled, and would still be judged. The bench now holds each point for 50 ms in a transient and voids the run when pb's load current drifts by more than 1 %. At 70 C the drift was 0.0005 to 0.004 % over ss_cold, tt and ff_hot (`signoff sim signoff/lulfilt.toml leak`).

Leakage read through a transconductor tail
   The first leak bench read the nb line through a 48/10 tail. At 70 C such an nfet_01v8_lvt conducts 25 to 72 pA with its gate near vss, which no switch can remove, and the figure read 3.6 to 6.8 %. The bench now reads the bias output on pb, which is what the off legs load, and it still prints the tail's own floor current (tail_off_pct). Note that a filter with every code low still draws tens of pA per tail at 70 C.

Buffer and ADC load
-------------------

Follower headroom at ss, 0 C, 1.62 V
   A W = 2 um, L = 1 um follower needed 0.99 V of source-gate voltage at ss and 0 C, which left the current source 79 mV. The follower is now W = 8 um, L = 0.5 um (0.88 V at ss and 0 C), and the source keeps 0.19 V. The cost is 0.12 dB of buffer loss at that corner, which is systematic.

False error at the sample instant
   Trapezoidal integration rang on the stiff node between the pin and the ADC switch, which put a 0.4 mV step-to-step swing on the end-of-track samples at ff and 70 C. The ADC load file selects Gear integration.

Drawn core
----------

Device generator in batch mode
   magic::gencell stops in Magic's batch mode while it renames the new instance ("box isn't in the same window"). The layout script calls magic::gencell_makecell, which runs the same sky130 draw procedures of the kit and leaves the instance to the script, and then places and names each device itself.

Metal5 width at the via4 pads
   KLayout's deck and Magic both reported 54 met5 width errors where a 1.42 um via4 pad stood out past the end of a 1.6 um strap. Every wire of the script now has square ends that cover its end vias.

Latch-up spacing in the wide rows
   Magic's rule LU.2 wants every n-diffusion within 15 um of a p-tap, and the middles of the 22 um and 24 um rows were further than that from the ring. Local-interconnect p-tap stripes now run across four of the channels between rows and join the ring.

Coupling between the outputs over the MIM array
   The first capacitor array ran each top plate's strap over a unit of the other plate, which gave 45 fF from outp to outn in the extraction. The buses now run in a channel between the two rows of units, and the coupling is 15 to 16 fF.

Unequal output wiring
   With the M1A and MLA drain stripes at the row ends, outn carried more wire than outp. Moving them inward balanced the outputs at 339.6 fF and 339.1 fF to vss (integrator extraction), at the cost of a longer sa bus (40 fF against 19 fF on sb). sa and sb are source nodes whose pole lies near 9 MHz, so the difference does not reach the filter.

Wire loads of the drawn cells
   The transconductor's estimated wire loads left its schematic when the core was drawn, because LVS refuses ideal elements. The extraction now carries them. In the integrator extraction outp and outn carry 339.6 fF and 339.1 fF (estimated 10 fF), sa 40.4 fF and sb 19.4 fF (5 fF), cmy 39.0 fF (10 fF), cmx 28.8 fF (5 fF), vg 31.8 fF and nb 58.2 fF. The wire loads of the top level (40 fF on each BP side, 30 fF on each LP side, 50 fF on vg and nb) stayed in lulfilt until the whole filter was drawn (see Whole filter drawn below).

Extra capacitance on every MIM unit
   Magic's extraction adds about 71 fF of metal4-over-metal3 capacitance to each MIM unit on top of the kit's capacitor model (a lone 28.5 um unit from the generator). The MIM's top plate lies between those layers at metal4's potential, so most of this is probably counted twice. It put about 0.29 pF more on each output, and with the wiring the whole filter run on the extracted core moved f0_highest from 21.76 kHz to 20.84 kHz at ss_hot and f0_lowest from 178.6 Hz to 168.9 Hz at ff_cold. The units were cut from 28.5 um to 27.75 um (6.57 pF to 6.25 pF a plate), which returns both node totals to 8 pF as extracted. The design is therefore sized to the pessimistic extraction, and silicon would sit a few percent higher in f0, well inside the vtune span. After the cut, f0_highest is 21.74 kHz at ss_hot (range bench, ss_hot, signoff sim of signoff/lulfilt.toml on the extracted core), and the BP node's common-mode margin at the 20 kHz code is 57.7 degrees at ff_cold (cmfb bench, ff_cold, same configuration), against 58.6 degrees on the schematic.

Whole filter drawn
------------------

Wire loads of the top level
   The estimated wire loads left lulfilt's schematic when the macro was drawn. The macro's extraction holds, per side, 541 fF and 545 fF on the BP node (380 fF and 392 fF of it to vss, 77 fF from side to side), 472 fF and 469 fF on the LP node, 211 fF on vg, 444 fF on nb and 220 fF on icm (trim bench, tt, cells.spice of the whole run of signoff/lulfilt.toml on the drawn macro). With only the core drawn, the extracted cells put 433 fF on each BP side and 356 fF on each LP side, to which the schematic added 40 fF and 30 fF. The top-level wiring, the buffers' drawn inputs and the LP make-up capacitors' own metal therefore add about 70 fF to each BP side and 85 fF to each LP side, about 1 % of either node. The BP and LP sides differ by less than 1 %.

   Against the last whole run with only the core drawn, the whole run on the drawn macro moved these rows (worst value, with its corner): lp_gain_200 0.195 dB to 0.161 dB (ff_cold), lp_gain_2k 0.135 dB (ff_cold) to -0.133 dB (ss_cold), q_20k 1.033 to 1.039 (ff_hot), f0_lowest 67.3 Hz to 59.0 Hz (ff_hot), f0_highest 24.79 kHz at ss_hot to 23.92 kHz at ff_hot, switch_leakage 0.637 % to 0.294 % (ss_cold at 70 C), and model_f0_20k 1.83 % (ff_cold) to 2.20 % (ss_cold). The common-mode margins moved by less than 0.2 degrees (cmfb_pm_bp_20k 68.82 to 68.82 degrees at ff_cold), THD by 0.2 dB (-55.79 dB to -55.63 dB at ss_cold), and the supply current by less than 0.1 %. f0 at the extreme codes moved mostly with the bias currents (see the code currents below), and the leakage fell because the pb diode, now drawn as two fingers with a drain each, puts a second p+ drain on pb, whose leakage from its n-well offsets the legs' drain leakage. The mismatch rows read 0.329, 0.355 and 0.359 dB at worst (tt sample 6) against 0.334, 0.328 and 0.248 dB, because the 20 seeds now fall on the devices of the whole extraction in another order. A 100-seed draw on the drawn macro is recorded under the LP gain spread entries above.

Implant of the averaging resistors lost in the macro's GDS
   LVS of the first macro found two res_generic_po where the schematic has the two res_xhigh_po of lulfilt_average. Magic writes the xhigh-poly implant (GDS layer 79/20) of a resistor only in the first GDS that a session writes: in one session that had already written lulfilt_average.gds, lulfilt.gds and a second copy of lulfilt_average.gds came out without it (a two-cell test session). Each block script now runs in a Magic session of its own, and the macro's session sources the block scripts with drawonly set, so that lulfilt.gds is the only GDS it writes.

Ground of the bias tail row through the substrate
   LVS of the macro then reported a tail diode of lulfilt_bias that reached the rest of its net only through the substrate. The tail row's p-tap line and its metal1 meet the cell's right-hand ground stub and no other ground metal of the cell. In the cell alone both ground stubs carry the vss label, which hides the split. The macro now joins the left-hand ground stub to the ground track beside the cell over the cell's top, so both halves of the cell's ground reach vss in metal.

Averaging resistors as chained segments
   The first drawing of lulfilt_average chained each resistor as twenty 25 um segments in metal, interleaved with the other's, which put 38 inner nodes into the extraction. The spec check of signoff/lulfilt.toml on that macro took 1,305 s (8 cores), against 373 s in the last whole run with only the core drawn, and the walk bench at tt alone ran for more than 17 minutes. Each resistor is now one serpentine from the kit's generator, whose bends are poly, so it extracts as one 500.07 um device with no inner node. The two serpentines stand side by side in the same orientation instead of interleaved. A mismatch between them puts a fraction of the differential input into icm, which the common-mode loops reject.

Run time of the walk bench
   With the serpentines, the spec check of signoff/lulfilt.toml on the drawn macro took 632 s, against 373 s with only the core drawn. The walk bench at tt was its longest job at about 10 minutes, since one transient covers power-up and all three codes. Its 200 Hz segment waited 50 ms before its one-period window, about 30 of the filter's time constants at that code. The window now opens 15 ms after power-up and the code steps come at 65 ms and 80 ms, which cuts the transient from 118 ms to 83 ms. The three gains are unchanged to the fourth decimal (0.0912, 0.0147 and -0.0189 dB, walk bench, tt, signoff sim on the drawn macro, before and after).

Equal times in the tone files
   The thd bench at ff_cold gave no figure on the drawn macro: tone.tcl refused its tone file because three rows read 12.75102 ms. ngspice starts again with very short steps after each edge of the ADC clock, and wrdata printed times to ten digits. The thd, walk and dr decks now set numdgt to 15, and the thd bench at ff_cold reads -68.75 dB (signoff sim of the thd bench at ff_cold, signoff/lulfilt.toml on the drawn macro).

Code currents of the drawn bias at the slow and fast corners
   Magic extracts each 0.45 um unit finger of the reference, the buffer copy and leg1 as a device of its own, where the schematic writes them as rows of eight (nf = 8). The kit's corner shift of the threshold scales with the instance's total width, so the two forms agree at tt and part at the corners: the 200 Hz code's current read 0.536 nA from the layout against 0.590 nA from the schematic at ff_hot (leak bench), and the sign reverses at ss. Every row runs on the layout, so the benches see the drawn form. The schematic keeps the nf rows, which LVS matches to the drawn fingers.

Area of the first floor plan
   The first floor plan came to 565.9 um by 212.8 um (120,430 um2), over the 0.12 mm2 that the plan aims for. The gaps beside the bias column and on each side of the BP-to-LP integrator were set by the straps they carry rather than by a guess, which gave 562.2 um by 212.8 um (119,640 um2, signoff's lulfilt.area_um2).

Pins of the first LEF
   Magic's plain lef write passed signoff's lef check but gave each port the first shape of its whole net, so most pins lay on local interconnect or a well deep inside the cell (inp on li1 at 169 um, vdd on the n-well), which a router cannot reach. The macro's script now writes the LEF with -hide -toplayer, which gives each pin on its top metal and covers the rest of the cell as an obstruction. The vss label sat 0.2 um inside the left edge, under the ground tie over the bias cell, and now touches the edge like the other left-hand pins.

Planted netlist faults once the blocks are drawn
   The planted faults narrow_replica and copied_leg each patched a block's netlist alone. Once every row simulates the drawn blocks, such a patch moves no figure. narrow_replica now narrows the replica fingers in the layout script and the netlist alike, so LVS still matches and the span rows fail as before. copied_leg stays a slip in the netlist alone, which no longer describes the drawn bias, and signoff/lulfilt_macro.toml holds it as a fault that LVS of lulfilt_bias must catch, beside mirror_finger, a finger of the nbq copy drawn on the nb line. With narrow_replica applied, the model bench at ss_hot stopped on an unparsed line, because ngspice printed "Note: Starting dynamic gmin stepping" inside one of its gm rows (signoff sim of the model bench at ss_hot on the patched copy), so neither circuit fault showed a figure of the model moving. The fault lp_tail_on_nbq, below, now does.

Model
-----

Model f0 above the transistors with the nodes at vcm
   The first fit measured each Gm with the transconductor's inputs at vcm. With the law's own f0 and the node capacitances of the same runs, the model stood 1.8 %, 1.7 % and 3.0 % above the transistor filter at the 200 Hz, 2 kHz and 20 kHz codes (model bench block and filter decks at tt, vtune = vcm). Both nodes of the filter sit 1.5 to 1.9 mV above vcm, and Gm follows the common mode of its own inputs by about 1.5 % per mV, so gm2, gm3 and gm4 run lower in the filter than in the block run. The block run now closes one transconductor on itself as gm2 is, reads its output common mode (1.91 mV at the 200 Hz code, against 1.91 mV on the filter's LP node), and the model evaluates gm2, gm3 and gm4 at vcm plus that offset. The model bench then reads -1.13 %, -0.65 % and +1.39 % at tt (signoff sim of the model bench at tt), and -1.27 % to +2.05 % over the five corners.

One capacitance per node
   The node capacitance at 300 kHz grows with the code, from 7.99 pF to 8.31 pF on the BP node at tt (model bench filter deck), because the bias of the attached gates changes. A single capacitance per node would put the 200 Hz code about 1.5 % low, so the model takes each node's capacitance per code.

Plus signs in the parameter file
   iverilog reads `+define+NAME=1.2e+05` as two defines split at the second plus, and stopped on the model's first parameter file. The parameters are now written with the exponent's plus left out (1.2e05).

Prediction across temperature
   Fitted at 0 C and run at 70 C with I_B held, the model's f0 read 5.8 to 8.2 % below the transistor filter at 70 C (model bench, with only the core drawn), because I_B from the bias mirror rises 2.8 to 9.2 % between 0 C and 70 C. The model now takes I_B(T) of each code as a line through the bias mirror's I_B at 0 C and 70 C from the model bench's own block runs (modelfit::bias_law), and scales a and b by I_B at the fit's temperature over I_B at the run's. The model bench fits at 27 C and prints the error against the transistor filter at 0 C and at 70 C for every code (f0_err_0c_from_27c_*_pct, f0_err_70c_from_27c_*_pct, f0_err_temp_worst_pct). A goal holds the worst at 3 %, and it is missed:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt
        - ss (ss_cold, ss_hot)
        - ff (ff_cold, ff_hot)
      * - I_B(T) in a and b (the model as built)
        - 4.64 %
        - 5.12 %
        - 4.23 %
      * - I_B(T) in a, the replica current I_T(T) in b
        - 4.83 %
        - 5.30 %
        - 4.42 %

   Each figure is the worst of the six, and in every case the 20 kHz code at 0 C (signoff sim of the model bench at the five corners on the drawn macro; the two cold and the two hot corners share their runs at 0 C, 27 C and 70 C). The 200 Hz and 2 kHz codes lie within 2.4 %. The 20 kHz code's error has two parts at tt. The model fitted at 27 C already reads about 2 % high at 27 C (model_f0_20k). The block runs' Gm of that code at the centre of vtune rises 8.2 % from 27 C to 0 C (535.3 nS to 579.1 nS), and the filter's f0 7.9 %, where Ut/I_B predicts 10.9 %, since I_B of the 20 kHz code falls as it cools (70.3 nA at 0 C, 69.6 nA at 27 C). The replica current I_T of that code moves like I_B (it_rise_0c_to_70c_20k_pct -4.5 % against ib_rise -3.1 % at tt), which is why the second attempt did not help. The remaining gap is a temperature dependence of the transconductor outside Ut/I_B, which the law 1/Gm = (a + b exp(...)) with a and b proportional to T/I_B does not hold. A third attempt would fit that dependence from the block runs at 0 C and 70 C, at the cost of a model that is no longer a fit at one temperature.

   A third attempt kept I_B(T) in a and b and added rho(T), the part of the transconductor's Gm against temperature that T/I_B leaves out. The model bench takes it from its own block runs at 0 C, 27 C and 70 C as rho = Gm·T/I_B at the centre of vtune, relative to its value at the fit's temperature (modelfit::gm_residual), and the model carries it as a quadratic through those three temperatures. The filter runs at 0 C and 70 C stay outside the fit. At the 20 kHz code and tt, rho is 0.973 at 0 C and 1.023 at 70 C, the 2.7 % that Ut/I_B overstates on cooling. The worst of the six errors is now:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt
        - ss (ss_cold, ss_hot)
        - ff (ff_cold, ff_hot)
      * - 3. I_B(T) in a and b, rho(T) from the block runs
        - -2.85 %
        - -2.90 %
        - -2.81 %

   The worst is now the 200 Hz code at 70 C in every case (model bench at tt, ss_cold and ff_cold, signoff sim on the drawn macro; the hot corners share the cold corners' runs at 0 C, 27 C and 70 C), of which -1.4 % is the 27 C fit's own error at that code (model_f0_200). The 20 kHz code at 0 C reads 1.77 %, 1.98 % and 1.62 %. The 3 % bound is met with about 0.1 % to spare, so it is held by a row of signoff/lulfilt.toml (model_f0_temp) at every corner.

Large-signal transfer
   The model's tanh transfer, with one linear range VL fitted over the block's whole DC sweep (vd to 240 mV), read the LP output's THD 6.27 dB above the transistors at 60 mVpp (-55.28 dB against -61.54 dB) and 2.82 dB above at 200 mVpp (-32.91 dB against -35.74 dB), with a 200 Hz tone at the 2 kHz code trimmed to 2 kHz (model bench at tt, which runs the transistor filter's THD as the thd bench does, on the drawn blocks). The block's transfer compresses like a tanh of VL 135 mV up to 40 mV and faster above it, so the one fitted VL (119 mV) overstates the small-signal curvature. The transfer is now i = GM (vd + k3 vd^3 + k5 vd^5), fitted by least squares to the sweep's points up to 160 mV (modelfit::fit_transfer) and held at its edge value beyond them, with k3 scaled as 1/T^2 and k5 as 1/T^4 (k3 -20.7 per V2 and k5 270 per V4 at the 2 kHz code, tt). The gaps are now 5.20 dB at 60 mVpp (-56.34 dB) and 3.00 dB at 200 mVpp (-32.73 dB), so the goal of 3 dB is still missed at 60 mVpp. The LP output's distortion at a tenth of f0 is the residue of gm1 and gm4 cancelling each other's curvature, so it rests on how far their Gm differ rather than on the curvature alone, and a better fit of one transconductor's transfer moves it by only about 1 dB. `make sweeps` with the fitted transfer reads -57.4 dB at 60 mVpp and -33.8 dB at 200 mVpp at the 2 kHz code with vtune at the input's common mode (doc/sweeps), and above 320 mVpp, where the transfer is held at its edge, -16.9 dB at 400 mVpp and -11.8 dB at 600 mVpp against -20.0 dB and -14.4 dB with the tanh, which is the clipping of the model rather than of the block.

   The third attempt follows the cause rather than the fit. The Kaiser transconductor's curvature is set by the share of its degeneration in 1/Gm: with the followers in weak inversion, i = I_B·sinh(x)/(r' + cosh(x)) with x = vd/(2·n·Ut) and r' the degeneration's share over the followers', whose cubic term changes sign near r' = 2. DC sweeps of the block show this at the 2 kHz code (a copy of the model bench's block deck at tt, run once in ngspice at six vtune settings): the compression at vd = 20 mV is -0.4 % at the centre of vtune, none at the 7.3 mV below the centre where the thd run trims the 2 kHz code, and +0.8 % (expansion) 20 mV below the centre. The model held k3 at its centre value, about -21 per V2, where the trimmed transconductor has almost none, and so read 5 dB too much distortion. The model bench now fits k3 and k5 at each of the five settings and the model takes each as a quadratic in s = a/(a + b·exp(-(vtune - v_icm)/(n·Ut))), the followers' share of 1/Gm, evaluated for each transconductor at its own input common mode (modelfit::quadratic). The fitted range is 120 mV, because at ss_cold a fifth-order fit to 160 mV at vtune = vcm + 40 mV, where the transfer compresses hardest, turned over at 109 mV and stopped the model bench. The gaps are now 1.98 dB at 60 mVpp (-59.57 dB against -61.54 dB) and -0.65 dB at 200 mVpp (-36.39 dB against -35.74 dB), within 3 dB at both (model bench at tt, signoff sim on the drawn macro), and rows model_thd_60mvpp and model_thd_200mvpp hold them. Beyond 240 mVpp the model's transfer is held at its 120 mV edge, so its sweep above that amplitude shows the model clipping, not the block.

Planted faults and the model
   The planted circuit fault copied_leg (tests/faults/copied_leg.patch) makes the 20 kHz leg of the bias mirror a copy of the 2 kHz leg. Applied to a copy of the project while the bias was still simulated from its schematic, the range bench reads f0_highest of 2838 Hz at ss_hot, and the model bench at tt reads I_B of the 20 kHz code as 8.03 nA (71.7 nA unpatched) and the model's f0 of that code as 2595 Hz (21071 Hz unpatched), still within 0.5 % of the transistor filter, because the model's block runs see the same mirror (`signoff sim` of the range bench at ss_hot and of the model bench at tt on the patched copy). The other planted circuit fault, narrow_replica, reads vg_span_up of 3.6 % at tt (tune bench, same kind of run).

   The circuit fault lp_tail_on_nbq (tests/faults/lp_tail_on_nbq.patch) enters the BP-to-LP integrator's tails on nbq, the damping transconductor's line, in the top-level netlist. That integrator's Gm then runs at the nbq copy's current, and the transistor filter's f0 falls by about 2.3 %, while the model, fitted from one transconductor on nb, does not move. On a patched copy the model bench at tt reads f0_err_20k_pct 3.83 % (1.52 % unpatched), 1.35 % at 2 kHz and 0.80 % at 200 Hz (signoff sim of the model bench at tt), so the fault fails model_f0_20k. The model bench reads the top-level netlist rather than the macro's extraction, because it builds its filter from the extracted blocks, which is why a netlist slip reaches it. LVS of the macro catches the same slip.

Note inside a figure line
   The model bench at ss_hot on the narrow_replica copy stopped on the line "gm ... Note: Starting dynamic gmin stepping" (the design note above). ngspice writes its figures to stdout, which is buffered when it goes to a file, and its convergence notes to stderr, which is not. With both streams sent to one file, a note can land in the middle of a figure line. The bench now writes stdout and stderr to files of their own, takes its figures from stdout alone, and passes over every line that does not start with a figure's key (modelrun::figure_rows, with tests on a record with notes and warnings between its figure lines and on a garbled line, which must fail).


Tuning loop
-----------

The loop's blocks were built as first cuts at tt and then run at the other corners where noted. Figures from block benches name the bench and corner; each was run with `signoff sim` on a scratch configuration that took the filter's cells from their drawings.

Reference integrator's offset and loss
   Without the chop, a 2 mV offset at the copy's input moves vout_d by -15 to -19 % at the five corners; with the chop at the middle of T it moves it by +0.5 to +0.8 %, the residue L·Vos/dV of the finite-gain loss (refint bench). The loss L is 4.0 to 6.6 % at the 200 Hz and 2 kHz codes and 8.4 to 9.4 % at the 20 kHz code, because that code integrates dV/2 up to the same K·dV. The ladder's half-step taps are therefore lifted by 4.84 %, which puts the 20 kHz code's K on the others'. K reads 11.74 to 12.14 over the codes and corners against the ladder's 11.95.

Make-up capacitance of the copy
   A make-up of MIM alone left the copy's node about 2.5 % off the filter's at the capacitor corners, because about a fifth of the filter's node is gates, junctions and wiring, which do not follow the MIM corner. The make-up is now 0.41 pF of MIM and 1.4 pF of pfet_01v8_lvt gate on vdd, which keeps the same split. The residue against the filter's sqrt(C_BP·C_LP) is +1.3, -0.4 and -0.9 % at the three codes at tt (refint bench and model bench, tt).

Outputs of the copy during hold
   With the output chopper open and the step still applied, the copy's outputs part to the rails during hold, and their recovery in the reset period lowered K by 0.2 % at the 2 kHz code and 0.4 % at 20 kHz (refint bench, tt). A park switch now shorts them while hold is high (design review, L2).

Ladder servo
   The servo that holds the string's centre on icm first peaked by 24 dB and then 5 dB, and its offset was 0.84 mV sigma, which moves the copy's Gm by about 1.4 % per mV. A regular-Vt mirror, an 8 um long sink, a 1.25 nA tail and 7.3 pF of Miller capacitance bring the peaking to 0.9 to 2.2 dB and the offset to 0.26 mV sigma over the 20 fixed seeds (ladder bench). At 5 nA the string's ratio mismatch was 0.5 % sigma; at 2.5 nA through a longer string it is 0.36 % sigma. One operating point settled with the string at 10 kV, because the poly model's resistance falls at kilovolts, so every deck that holds the ladder gives its taps and servo a .nodeset.

Comparator offset and decisions
   The first latch decided on the strobe edge and its decision followed the simulation's time step. It now regenerates slowly on 10 nA, and the comparator bench runs at reltol 1e-5, since a decision rests on tenths of a mV. The residual offset was about 0.2 mV sigma while the threshold switch's charge landed in the sample; the auto-zero switches now open first, and a third preamplifier stage divides down the latch's offset. Over the 20 fixed seeds at tt the two comparators' offsets differ by 0.039 mV sigma (-0.098 to +0.074 mV) against the window of 1.05 mV. The comparators first drew 43 nA, and 74 nA at ff_hot, because the tails ran at twice their current by a narrow-width effect and minimum-length logic leaked; the tails are now 1.5 um long and the logic 0.5 um (comparator bench). One seed of 20 decided wrongly at -0.2 mV with the strobe 30 us after compare, as a clock of 30 % duty cycle would place it, because the three stages settle only partly by then.

Pump leakage and packets
   Idle packet plates first floated low and turned on their off switches, and the pump leaked about 16 pA at ff_hot. Idle groups, the references and the bus now rest on icm. Switching all 254 charge switches at once kicked the ladder's taps, so only the selected group switches now. Full-size dummies on the share switch overcorrected by about 9 uV, so they are half size. The packet is 0.205 mV a unit at icm at tt and 0.19 to 0.22 mV at the other corners, but 0.12 to 0.29 mV over the vtune span (pump bench), outside the aim of +/-30 %, because the references are the ladder's +/-75 mV taps (design review, L5). The hold node drifts by -16 to +67 uV over one decision at the 200 Hz code at the hot corners and by +91 uV at ff_cold, within half a packet (pump bench).

Controller seen twice per edge
   In the first ngspice run of the controller every edge counted twice. adc_bridge gives x between in_low and in_high, and Verilog counts 0 to x and x to 1 as two posedges. The bridge now has one threshold at half the supply.

Derived parameters of a run's own values
   A lock run at the 20 kHz code ran the controller at the 2 kHz code. signoff sets a run's own parameter values after the deck, so a .param derived from lockcode in the deck kept the deck's default while .csparam took the run's value. The code pins now take lockcode in their own source lines, which are evaluated with the final values.

Controller in the AC run
   An AC analysis after the transient in the same deck makes d_cosim start the controller again, which Icarus refuses ("This VVP simulation has already run"), and the run was void. The lock bench is now a Tcl command that runs the transient, then an AC deck of the same circuit with the controller's outputs held at their reset values by model/lulfilt_tune_held.spice, so every transistor keeps its mismatch draw.

Run time with the controller
   ngspice cuts the transient's truncation tolerance to 1 when a circuit holds XSPICE devices, and the first lock run took 7.5 minutes. Setting xtrtol to 7 keeps the analog circuit's own tolerance, and a 4 ms stretch of the same deck then took 52 s (lock deck, tt). With it, a lock run at the 20 kHz code takes about 5 minutes.

Steps back in time at the controller
   The tuned bench at tt was void with nine "time reversal in Icarus Shim VPI" errors, each 0.26 to 0.27 ns: ngspice rejected an analog step after the controller had moved. The shim reports a step back longer than one tick of the Verilog precision, which was 1 ps. The d_cosim wrapper now runs at a precision of 1 ns, since the controller has no delays.

Lock runs over the CI budget
   With the loop's rows, `make test` took 2975 s against the aim of 25 minutes, nearly all of it in the lock bench's 30 runs (two codes at five corners and 20 seeds). Two causes were found. The ADC's clock edges on the filter's outputs added 61 % to the transient's time points (2627 against 1630 over the first 2 ms at the 20 kHz code, tt), and this ngspice uses its Sparse 1.3 solver unless told otherwise. The lock deck now leaves the ADC off the outputs, and every configuration selects KLU, which ran the same 2 ms in 22.7 s against 37.2 s with the hold node equal to seven digits. make signoff now also runs the three configurations side by side. The model bench ran its THD comparison (two transients on the transistor filter and two on the model) after the f0 comparison in the same run, and the fault lp_tail_on_nbq, which fails a model_f0 row, reran all of it at every corner. The THD comparison is now its own bench, model_thd, at the typical corner only: at tt the model bench took 83 s and model_thd 190 s side by side (signoff sim, lulfilt configuration, tt), with model_f0_temp at -2.85 % and the THD gaps at +1.98 dB (60 mVpp) and -0.65 dB (200 mVpp). The whole run on a clean clone at commit 8462aaf then took 1618 s, still over the aim: the filter configuration's simulations took 1358 s and its planted faults 251 s, and the lock bench's 30 runs took 5668 of the 9756 seconds of all its runs. signoff gives each of the three planted faults an equal share of the cores, two of eight, so the model bench's five corners under lp_tail_on_nbq ran in three rounds. Two more cuts followed. The lock deck's largest step went from 2 us to 5 us, a twentieth of clk's half period: the two lock runs at tt took 199 s against 238 s side by side, with the same decisions and f0 at lock 0.03 % apart (signoff sim, lock bench, tt, no seeds). The model bench now takes the transconductor's DC transfer by one dc sweep at each vtune setting in place of six operating points with a reset each, which took its block run at 27 C from 29 s to 10 s and the bench at tt from 80 s to 61 s, with k3 and k5 equal to four digits (signoff sim, model bench, tt). The next whole run on a clean clone, at commit 56b04f7, took 1495 s for make test (1497 s for .ci/run), with the filter configuration's simulations at 1298 s and its faults at 181 s. That is 5 s inside the aim, which leaves no room for another bench of the lock bench's size: the lock bench's 30 runs still took 5021 s of core time. The run after it, at commit 70cc4c7 with only text changed, took 1508 s, 8 s over the aim. Its filter configuration kept all eight cores busy until about 1100 s, but the model_thd run, which signoff had started last at 1118 s because its rows stood last, ran on alone from 1209 s to 1290 s. signoff starts the runs in the order of the rows, so the model_thd rows now stand first among the project's own rows. The next whole run, at commit df72880, took 1436 s for make test, with the filter configuration's simulations at 1228 s and its faults at 193 s.

Noise analysis under KLU
   The first whole run with KLU selected for every configuration (make test on a clean clone at commit 8462aaf) left the dynamic range row unmeasured at all five corners: ngspice stopped the dr bench's .noise with "Noise simulation is not (yet) supported with 'option KLU'". The dr deck now selects the Sparse 1.3 solver for its own analyses, and the row read 55.45 dB again in 131 s (signoff sim, dr bench, tt).

Thresholds pulled down by coarse packets
   At the 20 kHz code the loop took 12 to 33 decisions to lock over the 20 fixed seeds at tt, more than the plan's budget of about 27, and at ff_hot it had not locked after 32 decisions (lock bench, 20 kHz code). Written out from a copy of the ff_hot deck, thp1 - thn1 was 120.0 mV before the first packet, 86 mV just after a packet of 64 units, and 113 to 115 mV at the next strobe, recovering with a time constant of about 0.2 ms, against a decision of 0.4 ms and a window of 0.8 mV. Each 64-unit packet takes about 0.2 pC from the threshold taps, and the 2.5 nA string needs at least 80 us to replace it. During coarse acquisition the comparators therefore decide against thresholds several percent low, which carries the hold node past the lock point, and a chance pair of decisions inside the window can raise lock early. Seed 20 locked at the seventh decision, left the window again, and read +7.64 % at the end of the run (lock bench, tt, seed 20, the deck with 48 decisions). The fix is not made: it needs the packets' charge from a source other than the threshold taps, or coarse packets that the string can replace within a decision, and stays open with the design review's L4. Meanwhile the lock bench allows 48 decisions before it calls a run unlocked, and prints decisions_to_lock, so the slow acquisition stays in view. Because the decisions rest on such small margins, a change of the transient's end time alone moved seed 10 from no lock within 32 decisions to a lock at the 25th. In the whole run on a clean clone at commit 8462aaf, with the same deck, seed 20 locked at the 35th decision and read -0.64 %.

Lock under mismatch
   The 20 fixed seeds of loop_f0_20k_mismatch read -4.10 % to +1.26 % in the whole run at commit 8462aaf (lock bench, tt, 20 kHz code), inside +/-5 %, but a 100-seed draw with seed 31 on the deck with the 5 us step shows that they pass only by their draw (signoff sim, lock bench, tt, --samples 100 --seed 31). Of the 100 runs, 96 gave a value: f0 at lock had a mean of -1.94 % and a sigma of 2.01 %, 7 runs lay outside +/-5 % (from -5.08 % to -7.29 %), and 10 runs left the window again after lock, all of those within -3.70 % to +0.98 %. One run did not lock within 48 decisions, and 3 stopped on an ngspice error after lock ("out of range for ^" in the body of one of the input average's poly resistors while a time step failed to converge), which the bench counts as a failed run. Decisions to lock ran from 7 to 41. Only the 20 kHz code was drawn; the 2 kHz and 200 Hz codes have no mismatch row and were not drawn. All 7 runs outside the limit held lock, so the loop settled where its window put it, and the error lies between the reference integrator and the filter: the mismatch of the copy's transconductor and capacitors against the filter's, the ladder's ratios and the comparators' stored offsets. Which of these dominates was not run. The fix is not made in this first cut, and the row stays open in the pending list with these figures.

Clock duty cycle at the 20 kHz code
   With clk at 30 % and 70 % duty cycle, f0 at lock reads -2.03 % and -1.98 % against -1.83 % at 50 % (lock bench, tt, 20 kHz code, signoff sim with clk_duty 0.3 and 0.7, before KLU and with the 32-decision limit), so the chop on the rising edge leaves no visible dependence on the duty cycle (design review, G3).

Lock at the 200 Hz code
   From reset at tt the 200 Hz code locked after 13 decisions (132.9 ms), held lock with no packet for the three decisions that followed, and read f0 at 200.12 Hz, +0.06 % (lock bench, tt, 200 Hz code, signoff sim with the ADC still on the outputs, before KLU). The run took 43 minutes, longer than all of CI may take, so the 200 Hz code's row is judged in loop/lulfilt.toml, outside CI.
