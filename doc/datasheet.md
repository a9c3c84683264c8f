# lulfilt datasheet

lulfilt is an always-on gm-C biquad for SKY130 with a differential low-pass and a differential band-pass output. You place it between a battery current-sense amplifier and a 10 kS/s telemetry ADC: it takes the amplifier's differential output at the amplifier's own common mode, which becomes the filter's common-mode reference and must lie within 5 mV of 0.55 V, where every figure here was taken, and its two output buffers drive the ADC's 2 pF sampling capacitors directly. Three code pins set f0 near 200 Hz, 2 kHz or 20 kHz, and one analog pin (vtune) trims f0 within each code. Q is 1 and the low-pass gain is 0 dB.

The filter is a Tow-Thomas two-integrator loop of four identical weak-inversion Kaiser transconductors (A. Yúfera and A. Rueda, "Programmable Low-Voltage Continuous-Time Filter for Audio Applications", sections 2 and 3). Each transconductor is a pair of source followers joined by a MOS degeneration device in triode, whose gate voltage vg sets Gm. A decade bias mirror switches the bias current, and a diode-connected replica of the degeneration device turns vtune into vg. A pair of poly resistors averages the input pair, and every common-mode loop takes that average as its reference.

## Features

- f0 of 200 Hz, 2 kHz and 20 kHz from three one-hot code pins, each trimmed by vtune over at least ±15 %
- Q of 1 and low-pass gain of 0 dB, set by bias ratios only, with no trim other than vtune
- 2.30 uA from vdd at the 20 kHz code with the tuning loop running (tt), 1.62 V to 1.98 V, 0 C to 70 C
- low-pass gain and Q independent of the driver's common mode within 5 mV of 0.55 V, which is the filter's common-mode reference
- buffered outputs that recharge a 2 pF sampling capacitor, reset to vss, in at most 39.0 us of a 50 us track phase at 10 kS/s (every corner)
- one drawn macro of 562.2 um by 212.8 um (0.1196 mm2) with its GDS and LEF, DRC and LVS clean, whose flat extraction every figure below simulates
- a real-number SystemVerilog model, fitted from block runs at each corner, for long records

## Block diagram

```
     code0..2   iref 10 nA             vtune
        |          |                     |
   +----v----------v---+   nb, nbq    +--v----------+
   | lulfilt_bias       |------------>| lulfilt_    |
   | decade mirror      |  pb, pbuf   | vgbias      |---- vg to every transconductor
   +--------------------+             +-------------+
                   +-----------------+
   inp,inn ---+--->| lulfilt_average |---- icm to every cmrp and cmrn
              |    +-----------------+
              |     +-----+  BP node   +------------+  LP node
              +---->| gm1 |--+-------->| gm3 + C2   |--+--------------> lulfilt_buffer --> lpp, lpn
                    +-----+  |         +------------+  |
                    +-----+  |   C1 in the gm4 integrator
                 +->| gm2 |--+  (damping, BP to BP, crossed)
                 |  +-----+  |         +------------+  |
                 +-----------+<--------| gm4 + C1   |<-+  (LP to BP, crossed)
                             |         +------------+
                             +----------------------------------------> lulfilt_buffer --> bpp, bpn
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | supply and ground |
| inp, inn | input | common mode 0.55 V, with the figures shown within 5 mV of it; 60 mVpp differential is the THD test level | differential input, specified with 10 kOhm of source resistance on each side; its common mode is the filter's common-mode reference, and the averaging resistors load it with 5.74 MOhm differentially |
| iref | input | 10 nA into the pin | reference current into an NMOS diode to vss |
| code0, code1, code2 | input | 0 V or vdd, one-hot | code0 selects 200 Hz, code1 2 kHz, code2 20 kHz |
| vtune | input | input common mode - 60 mV to + 60 mV | f0 trim; vtune above the input's common mode raises f0 |
| nb, vg, pbuf | output | gates only | bias lines for the tuning loop: the selected code's tail gate line, the degeneration gate line and the buffers' fixed 10 nA PMOS line |
| lpp, lpn | output | about the input's common mode plus one PMOS source-gate drop | buffered low-pass output |
| bpp, bpn | output | as lpp, lpn | buffered band-pass output |

## Electrical characteristics

Every figure below comes from the last whole run of `make test` on a clean clone (commit df72880, signoff run of signoff/lulfilt.toml, signoff/lulfilt_integrator.toml and signoff/lulfilt_macro.toml, each ending SIGNOFF PASS; the run at commit 56b04f7 gave the same tables). Least and greatest are taken over the five locked corners (tt at 1.8 V and 27 C; ss and ff at 1.62 V or 1.98 V, 0 C or 70 C, with MIM and resistors at their matching extreme), or over 20 fixed mismatch seeds at tt where the row says so, and typical is tt with no mismatch. "Extracted macro" means that the whole filter is simulated from one flat extraction (capacitance only) of the drawn macro. The cmfb bench builds its own copy of the biquad to open its loops, from the extracted blocks, and the core row simulates the drawn integrator alone. Every output is loaded with the ADC model, and the figures hold for its timing: a transmission gate onto 2 pF, which is reset to vss, then tracks the output for 50 us of each 100 us (10 kS/s) and is sampled as tracking ends (Application information, ADC load). Every input is fed through 10 kOhm, at a common mode of 0.55 V, or 5 mV from it where a row says so.

| Parameter | Conditions | Least | Typical | Greatest | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|
| LP passband gain, 200 Hz code | vtune trimmed to f0 = 200 Hz | -0.158 dB | 0.020 dB | 0.161 dB | ±0.5 dB | trim | extracted macro |
| LP passband gain, 2 kHz code | vtune trimmed to f0 = 2 kHz | -0.133 dB | 0.007 dB | 0.130 dB | ±0.5 dB | trim | extracted macro |
| LP passband gain, 2 kHz code, macro row | as above, signoff/lulfilt_macro.toml | -0.133 dB | 0.007 dB | 0.130 dB | ±0.5 dB | macro | extracted macro |
| LP passband gain, 20 kHz code | vtune trimmed to f0 = 20 kHz | -0.171 dB | -0.077 dB | -0.028 dB | ±0.5 dB | trim | extracted macro |
| LP passband gain, 200 Hz code, mismatch | 20 seeds at tt | -0.329 dB | 0.020 dB | 0.239 dB | ±0.5 dB | trim | extracted macro |
| LP passband gain, 2 kHz code, mismatch | 20 seeds at tt | -0.355 dB | 0.007 dB | 0.192 dB | ±0.5 dB | trim | extracted macro |
| LP passband gain, 20 kHz code, mismatch | 20 seeds at tt | -0.359 dB | -0.077 dB | 0.092 dB | ±0.5 dB | trim | extracted macro |
| LP gain change with the input's common mode | input common mode 5 mV up or down, vtune held, every code | -0.026 dB | -0.017 dB to 0.017 dB | 0.026 dB | ±0.25 dB (project's own rows) | trim | extracted macro |
| Q, 200 Hz code | trimmed | 0.993 | 1.000 | 1.002 | 0.9 to 1.1 | trim | extracted macro |
| Q, 2 kHz code | trimmed | 0.995 | 1.002 | 1.008 | 0.9 to 1.1 | trim | extracted macro |
| Q, 20 kHz code | trimmed | 1.007 | 1.021 | 1.039 | 0.9 to 1.1 | trim | extracted macro |
| Q, 200 Hz code, mismatch | 20 seeds at tt | 0.965 | 1.000 | 1.044 | 0.9 to 1.1 | trim | extracted macro |
| Q, 2 kHz code, mismatch | 20 seeds at tt | 0.970 | 1.002 | 1.046 | 0.9 to 1.1 | trim | extracted macro |
| Q, 20 kHz code, mismatch | 20 seeds at tt | 0.993 | 1.021 | 1.058 | 0.9 to 1.1 | trim | extracted macro |
| Lowest f0 | 200 Hz code, vtune 60 mV below the input's common mode | 36.2 Hz | 46.5 Hz | 59.0 Hz | at most 200 Hz | range | extracted macro |
| Highest f0 | 20 kHz code, vtune 60 mV above the input's common mode | 23.92 kHz | 28.60 kHz | 32.72 kHz | at least 20 kHz | range | extracted macro |
| f0 rise at the top of vtune | 2 kHz code, against vtune at the input's common mode | 55.3 % | 56.9 % | 57.8 % | at least 15 % | tune | extracted macro |
| f0 fall at the bottom of vtune | 2 kHz code, against vtune at the input's common mode | 65.7 % | 70.9 % | 74.4 % | at least 15 % | tune | extracted macro |
| THD, LP output | 60 mVpp differential at 200 Hz, 2 kHz code, trimmed | -68.8 dB | -61.1 dB | -55.6 dB | at most -40 dB | thd | extracted macro |
| LP gain in transient | same tone, from the ADC samples | -0.099 dB | 0.040 dB | 0.161 dB | ±0.5 dB | thd | extracted macro |
| LP gain after power-up and each code step | tone at f0/10 of the 200 Hz, 2 kHz and 20 kHz codes, tt only | -0.019 dB | | 0.091 dB | ±0.5 dB | walk | extracted macro |
| Common-mode phase margin, BP node | 200 Hz, 2 kHz and 20 kHz codes | 68.8 deg (20 kHz) | 71.1 deg (20 kHz) | 84.3 deg (200 Hz) | at least 45 deg | cmfb | extracted blocks |
| Common-mode phase margin, LP node | 200 Hz, 2 kHz and 20 kHz codes | 83.6 deg (20 kHz) | 84.1 deg (20 kHz) | 88.3 deg (200 Hz) | at least 45 deg | cmfb | extracted blocks |
| Common-mode phase margin of the drawn integrator alone | least of the three codes | 82.1 deg | 82.7 deg | 83.3 deg | at least 45 deg | core | extracted integrator |
| Start-up | supply ramp to both nodes within 10 mV of the input's common mode, 200 Hz code | 0.063 ms | 0.090 ms | 0.100 ms | at most 20 ms | startup | extracted macro |
| Supply current | 20 kHz code, lulfilt_tuned with auto high and the loop running, ADC load switching, tt only | | 2.30 uA | | at most 2.5 uA | supply | extracted macro, loop from schematics |
| Off-leg leakage | share of the 200 Hz code's branch current, every code low, 70 C | 0.28 % | 0.28 % | 0.29 % | at most 1 % | leak | extracted macro |
| Dynamic range | 20 kHz code, THD-limited input over output noise from .noise | 54.5 dB | 55.5 dB | 57.1 dB | at least 50 dB (stretch) | dr | extracted macro, noise estimated |
| Model f0 error, 200 Hz code | model against transistors, vtune at the input's common mode | -1.56 % | -1.41 % | -1.26 % | ±3 % | model | model |
| Model f0 error, 2 kHz code | as above | -1.01 % | -0.93 % | -0.85 % | ±3 % | model | model |
| Model f0 error, 20 kHz code | as above | 0.90 % | 1.52 % | 2.20 % | ±3 % | model | model |
| Model f0 error across temperature | fitted at 27 C, run at 0 C and 70 C, worst of the three codes, every corner | -2.81 % | -2.85 % | -2.90 % | ±3 % (project's own row) | model | model |
| Model THD against the transistors | 2 kHz code, 200 Hz tone, trimmed, tt; model less transistors | -0.65 dB (200 mVpp) | | 1.98 dB (60 mVpp) | ±3 dB (project's own rows) | model_thd | model |

The output noise in the dynamic range row is an estimate from ngspice's .noise analysis of the filter. ngspice has no periodic noise analysis and its devices are silent in transient, so noise folded by the ADC's sampling is not in that figure. The input average's poly resistors are silent in ngspice's .noise too. Their noise reaches each input at about 0.8 nV per root hertz against the 10 kOhm source's 12.9 nV, so the figure leaves out less than 0.01 dB.

Over 100 further mismatch seeds at tt (seed 11, trim bench on the drawn macro), the LP gain has a sigma of 0.206, 0.210 and 0.162 dB at the 200 Hz, 2 kHz and 20 kHz codes, and one sample of the 100 lies outside ±0.5 dB at each code (-0.62, -0.64 and -0.55 dB, the same sample). The LP node's common-mode offset sets most of that spread (sigma 1.37 mV at the 200 Hz code, 0.13 dB per mV). An earlier draw with seed 7 on the drawn core alone gave 0.169, 0.173 and 0.134 dB with no sample outside.

## Typical curves

![LP and BP responses](plots/response.png)

The low-pass and band-pass responses at the three codes, each trimmed to its target f0 (trim bench, tt, on the drawn macro).

![f0 against vtune](plots/f0_vtune.png)

f0 against vtune at 0, 27 and 70 C. The lines are the model fitted at 27 C (make sweeps); the points are the transistor filter (tuning bench, tt, on the drawn macro). The model carries temperature through Ut in every term of its law, through I_B, whose line it takes from the bias mirror at 0 C and 70 C, and through the transconductor's own remaining dependence, which it takes from one transconductor's block runs at 0 C, 27 C and 70 C. Its 0 C and 70 C lines are predictions of the transistor filter from those block runs and the 27 C fit.

![THD against amplitude](plots/thd_amplitude.png)

THD of the low-pass output against the differential input amplitude, with a tone at a tenth of each code's target f0, vtune at the input's common mode (model, make sweeps). The model's curvature follows vtune as the transconductor's does, and it reads within 2 dB of the transistor filter at 60 mVpp and 200 mVpp at the 2 kHz code trimmed to 2 kHz (model_thd bench, tt). Above 240 mVpp its fitted transfer is held at the edge of the fitted range (120 mV), so the 400 mVpp and 600 mVpp points show that clipping rather than the transconductor. Use these curves for the trend with amplitude, and the transistor figure for the limit.

![Common-mode loop](plots/cmfb_loop_bp.png)

Gain and phase of the BP node's common-mode loop at the three codes (cmfb bench, tt, on the drawn blocks, since the bench builds its own copy of the biquad from them). The BP node, which carries three transconductors, has the lower margin of the two nodes.

## Application information

**Input common mode.** Each transconductor's Gm follows the common mode of its own inputs. The filter's nodes follow the input's common mode, so the low-pass gain and Q do not: moving the input's common mode 5 mV either way with vtune held changes the low-pass gain by at most 0.017 dB at tt and 0.026 dB at ff_cold, the worst corner (trim bench, every code, on the drawn macro). f0 follows vtune less the input's common mode, by -1.34 % per mV at the 2 kHz code (tune bench, tt, vtune at the input's common mode, input common mode 5 mV up and down on the drawn macro: 2050 Hz and 2347 Hz). More than 5 mV from 0.55 V the filter misses its limits: at ss, 0 C, 1.62 V, trimmed at 0.55 V with vtune following the common mode, the low-pass gain falls as the common mode rises, until it leaves its limit, and at a common mode well below 0.55 V the 20 kHz code gives no biquad response. Drive vtune from the same level that sets your current-sense amplifier's common mode. A trim made with the amplifier connected absorbs its static offset. The span of vtune covers the corners with the amplifier's common mode up to 5 mV off vtune's reference: with 5 mV in the worse direction the 200 Hz code still reaches 66.4 Hz and the 20 kHz code 23.5 kHz, both at ff_hot (range bench on the drawn macro at ff_hot, ss_hot and ff_cold).

**Codes.** Drive exactly one code pin high. With every code pin low the filter is unbiased and its nodes drift. With two pins high their bias legs add, so code0 with code1 gives about 1.07 times the 2 kHz code's current (legs of 1 and 14 units). You can change the code while the filter runs. The walk bench powers up at the 200 Hz code, changes to 2 kHz at 65 ms and to 20 kHz at 80 ms, and the low-pass gain of a tone at f0/10 of each code is within 0.1 dB of 0 dB after each change (0.091 dB at the 200 Hz code, walk bench, tt, on the drawn macro).

**Trim.** vtune trims f0 by moving vg. With vtune at the input's common mode the codes sit at 182 Hz, 2.23 kHz and 20.2 kHz at tt and 27 C (tuning bench), and they trim at +6.6 mV, -7.6 mV and -0.9 mV (trim bench, tt). The 2 kHz code sits above its target so that it trims where the degeneration device carries enough of the input for THD at 60 mVpp to stay below -55 dB at every corner. Over the corners the trims run from -20.6 mV (2 kHz code, ff_cold) to +49.6 mV (200 Hz code, ss_hot), and the span of ±60 mV covers them with 5 mV left for the driver's common mode.

**Start-up.** A power-on kick in the bias mirror starts every bias line at microamps as the supply ramps, and both nodes settle within 10 mV of the input's common mode in 0.06 ms to 0.10 ms at the 200 Hz code (startup bench). The kick fires on the supply ramp only. If you raise a code after the filter sat with every code low, the bias starts from the code's own current and settles within about 17 ms at ss, 0 C, 1.62 V. A supply step within the supply range fires part of the kick and moves I_B by up to 20 % for a few ms. iref must be valid when vdd ramps.

**ADC load.** Every figure in this datasheet holds for the benches' ADC model: on each output a transmission gate onto 2 pF, which is reset to vss, then tracks the output for 50 us of each 100 us and is sampled as tracking ends. Each output buffer is a PMOS source follower biased at 100 nA. After each reset it recharges the 2 pF to within 0.1 % (1.2 mV to 1.4 mV) of its level at the end of the track phase in 31.3 us at tt, 25.5 us at ff_hot, 27.6 us at ff_cold, 35.2 us at ss_hot and 39.0 us at ss_cold (ss, 0 C, 1.62 V), the longest (thd bench, recovery_us, 2 kHz code trimmed, 60 mVpp at 200 Hz, from `signoff sim signoff/lulfilt.toml thd --corner C --samples 0` for each corner C in turn, on the drawn macro at commit 47dd397). Give the ADC a track phase longer than 39 us after its reset, and take the sample as tracking ends, as the benches do. A shorter track phase fails: the samples fall short of the output, and at ss, 0 C, 1.62 V the sampled low-pass gain falls far outside its limit.

**Reference current.** iref must source 10 nA into the pin. The code currents are copies of it, so f0 before trim moves roughly in proportion to iref.

## Background f0 tuning loop

lulfilt_tuned adds a background f0 tuning loop to the filter. A copy of one of the filter's integrators, on the filter's own nb and vg, integrates a step dV from one poly ladder for N periods of clk (N = 100, 10 and 2 at the 200 Hz, 2 kHz and 20 kHz codes, with dV/2 at the 20 kHz code), with its input and output choppers swapped at the middle to cancel its offset. Two auto-zeroed comparators then test the copy's output against K·dV·(1 ± 0.35 %) from the same ladder (K = 11.95), so f0 at lock is set by the ladder's ratios and clk. The controller lulfilt_tune sends packets of about 0.2 mV a unit onto an 18 pF hold capacitor, with counts that halve from 64 at each sign change and no packet inside the window, and it raises lock after two decisions in a row inside the window. While auto is high the hold capacitor drives the filter's vtune, and while auto is low the vtune pin does. lock is valid only while clk runs, and it can stay low at the 20 kHz code while the ADC load switches (below). The loop's blocks are schematics with estimated wire loads, and the filter is the drawn macro's extraction.

Every figure below comes from the run of `make test` at commit df72880 named above, unless the row names another run. "Corners" are the five locked corners, and "20 seeds" the fixed mismatch seeds at tt.

| Figure | Conditions | Value | Run |
|---|---|---|---|
| f0 at lock, 2 kHz code | from reset, then AC with vtune at the hold node's level | -0.68 % at tt; -1.63 % to -0.15 % over the corners | lock bench, row loop_f0_2k |
| decisions to lock, 2 kHz code | from reset, hold node at icm | 17 (20.7 ms) at tt; 12 to 18 over the corners | lock bench |
| packets in lock, 2 kHz code | 8 decisions after lock | 0 at every corner | lock bench |
| f0 at lock, 20 kHz code | as above | -1.85 % at tt; -2.36 % to -1.38 % over the corners | lock bench, row loop_f0_20k |
| decisions to lock, 20 kHz code | as above | 28 (11.5 ms) at tt; 12 to 44 over the corners | lock bench |
| packets in lock, 20 kHz code | 8 decisions after lock | 1 at tt; 2 to 5 at the other corners | lock bench |
| f0 at lock, 20 kHz code, mismatch | 20 seeds | -4.32 % to +1.23 % | lock bench, row loop_f0_20k_mismatch |
| as above, further draw | 100 seeds with seed 31; 96 gave a value | mean -1.94 %, sigma 2.01 %, 7 outside ±5 % (worst -7.29 %); 1 with no lock in 48 decisions; 3 stopped on an ngspice error | lock bench, `signoff sim ... lock --corner tt --samples 100 --seed 31` at commit 56b04f7's deck |
| f0 after lock, whole circuit | 20 kHz code, BP phase at 19 kHz and 21 kHz, loop running | -2.38 % (Q 1.047), lock at 8.8 ms | tuned bench, tt, row loop_function |
| LP output shift at the ADC's samples, loop in lock against frozen | 20 kHz code, 15 mV DC input | 4.7 uV | tuned bench, tt, row lp_shift_dc |
| as above | 20 kHz code, 60 mVpp at 2 kHz | 10.7 uV | tuned bench, tt, row lp_shift_tone |
| packets while running with the tuned bench's inputs | in lock to the end of the run, tt with the supply already up | 0 | tuned bench, tt |
| supply current with the loop running | 20 kHz code, auto high | 2.30 uA | supply bench, tt, row supply_current |
| controller | flip-flops after Yosys synthesis (read_slang, generic synth) | 38 | yosys synth of rtl/lulfilt_tune.sv |

At the 20 kHz code the lock bench's loop, which runs without the ADC load, held lock at every corner, but sent 1 to 5 packets in the 8 decisions that followed, and seed 15 of the 20 left the window again after 6 packets. The packets move the ladder's taps, which recover over about a millisecond, longer than one decision at that code, and the design review's finding L4 keeps that change open. With the ADC load switching, the loop at the 20 kHz code can keep sending single-unit packets and never raise lock, as seen at ss, 0 C, 1.62 V after a slow supply ramp, although f0 stays near its lock point. At the 2 kHz code it sends occasional single packets in lock. Under mismatch the loop's f0 at lock spreads with a sigma of about 2 %, and the 20 seeds pass the project's ±5 % row only by their draw: in the 100-seed draw 7 of the 96 values lie outside it, and 4 more runs gave none (design notes, "Lock under mismatch"). The rows of the loop, with their figures at every corner, are in the results table of the README.

## Model

model/lulfilt_model.sv is a real-number, timed SystemVerilog model of the biquad that Icarus Verilog runs (iverilog -g2012). Each transconductor follows 1/Gm = (a + b·exp(-(vtune - v_icm)/(n·Ut)))/rho, with a = A_T·T·s and b = B_T·T·s per code, where s is I_B at the fit's temperature over I_B at the run's, n for all codes, v_icm the common mode of its own inputs, and rho the transconductor's remaining dependence on temperature. Its large-signal transfer is i = Gm·(vd + k3·vd³ + k5·vd⁵), held at its edge value beyond 120 mV, and k3 and k5 follow the followers' share of 1/Gm, a/(a + b·exp(...)), as a quadratic fitted to the block's DC sweeps at five vtune settings. I_B of each code follows a line through the bias mirror's I_B at 0 C and 70 C, and rho a quadratic through one transconductor's Gm·T/I_B at 0 C, 27 C and 70 C. The model bench (benches/model.tcl) fits these parameters at each corner from runs of one transconductor biased from lulfilt_bias and lulfilt_vgbias, measures each node's capacitance and common-mode offset, and compares the model's f0 with the transistor filter with vtune at the input's common mode (rows model_f0_*, in the table above).

Fitted at 27 C and run at 0 C and 70 C, the model reads within 2.9 % of the transistor filter at every code, at worst -2.90 % at the 200 Hz code at 70 C (model bench, row model_f0_temp, ss_cold, in the run of `make test` at commit df72880 on the drawn macro). Of that, -1.4 % is the model's own error at 27 C at that code. Fit the model at the temperature that you simulate, as the model bench does for the model_f0 rows, where the agreement matters to better than 3 %.

## Layout

The whole filter is one macro, lulfilt, 562.2 um by 212.8 um (119,640 um2), drawn in Magic from the kit's device generators and signed off by signoff/lulfilt_macro.toml (DRC in Magic and KLayout, LVS, extraction and its LEF). `make layout` writes its GDS and LEF into build/layout. The README's Macro section gives its floor plan, the size of each cell and the place of every pin.

![Layout of the lulfilt macro](layout.png)

| Cell | Size | Area |
|---|---|---|
| lulfilt_ota | 117.0 um by 141.5 um | 16,560 um2 |
| lulfilt_integrator | 129.6 um by 211.8 um | 27,462 um2 |
| lulfilt_bias | 38.3 um by 170.2 um | 6,520 um2 |
| lulfilt_vgbias | 113.2 um by 49.8 um | 5,639 um2 |
| lulfilt_buffer | 27.2 um by 23.7 um | 645 um2 |
| lulfilt_average | 38.7 um by 54.6 um | 2,110 um2 |
| lulfilt | 562.2 um by 212.8 um | 119,640 um2 |

Every pin is at the macro's edge. Positions are the centre of the pin in um from the macro's lower left corner, as the LEF (build/layout/lulfilt.lef) gives them.

| Pin | Edge | Layer | Position |
|---|---|---|---|
| iref | left | metal2 | y = 4.0 |
| code2, code1, code0 | left | metal2 | y = 131.5, 134.5, 137.5 |
| vss | left | metal2, 1 um | y = 160.0 |
| vdd | left | metal2, 1 um | y = 165.7 |
| nb, pbuf, vg | top | metal3 | x = 41.0, 43.4, 48.5 |
| vtune | top | metal3 | x = 140.6 |
| bpp, bpn | top | metal3 | x = 214.6, 228.6 |
| lpp, lpn | top | metal3 | x = 243.3, 257.3 |
| inp, inn | top | metal3 | x = 274.1, 275.3 |

## Rows not met

In the run of `make test` at commit df72880 every row of the three configurations is met: the filter's rows on the extracted macro at every corner and over the 20 fixed mismatch seeds, the macro's own row (LP gain on the drawn filter) at every corner, the loop's rows at their corners and seeds with the loop's blocks from their schematics, and the project's own rows on the LP gain's change with the input's common mode (0.25 dB) and on the model's agreement across temperature (3 %) and in THD (3 dB). The open items, which CI prints from signoff/pending, are:

- the 20 kHz code's lock under mismatch: the 20 fixed seeds pass only by their draw, and a 100-seed draw has 7 of 96 values outside ±5 % (above);
- the loop's blocks (lulfilt_ladder, lulfilt_refint, lulfilt_comparator, lulfilt_pump, lulfilt_drive) are not drawn, so every loop figure comes from their schematics with estimated wire loads;
- no run shows the stability of the reference integrator's own common-mode loop, or of the comparators' preamplifier stages in their auto-zero feedback;
- the whole circuit with the loop acting, a tone and the ADC (tuned bench) runs at tt only, with the supply already up; at the other corners the lock bench shows the loop with the extracted filter, and the thd bench the filter with the ADC, but not the two together. The two together were seen to fail at ss, 0 C, 1.62 V after a slow supply ramp: with the ADC load switching, the loop at the 20 kHz code kept sending single-unit packets and never raised lock (Background f0 tuning loop);
- the controller lulfilt_tune has not been through the kit's OpenROAD flow, so its routing and slack are not shown;
- the 200 Hz code's lock row is judged outside CI, in loop/lulfilt.toml, because one run takes longer than all of CI; it was met at tt in its one run (+0.06 %) and not run at the other corners.
