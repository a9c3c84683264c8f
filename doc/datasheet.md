# lulfilt datasheet

lulfilt is an always-on gm-C biquad for SKY130 with a differential low-pass and a differential band-pass output. You place it between a battery current-sense amplifier and a 10 kS/s telemetry ADC: it takes the amplifier's differential output at the amplifier's own common mode, which becomes the filter's common-mode reference, and its two output buffers drive the ADC's 2 pF sampling capacitors directly. Three code pins set f0 near 200 Hz, 2 kHz or 20 kHz, and one analog pin (vtune) trims f0 within each code. Q is 1 and the low-pass gain is 0 dB.

The filter is a Tow-Thomas two-integrator loop of four identical weak-inversion Kaiser transconductors (A. Yúfera and A. Rueda, "Programmable Low-Voltage Continuous-Time Filter for Audio Applications", sections 2 and 3). Each transconductor is a pair of source followers joined by a MOS degeneration device in triode, whose gate voltage vg sets Gm. A decade bias mirror switches the bias current, and a diode-connected replica of the degeneration device turns vtune into vg. A pair of poly resistors averages the input pair, and every common-mode loop takes that average as its reference.

## Features

- f0 of 200 Hz, 2 kHz and 20 kHz from three one-hot code pins, each trimmed by vtune over at least ±15 %
- Q of 1 and low-pass gain of 0 dB, set by bias ratios only, with no trim other than vtune
- 2.10 uA from vdd at the 20 kHz code (tt), 1.62 V to 1.98 V, 0 C to 70 C
- low-pass gain and Q independent of the driver's common mode, which is the filter's common-mode reference
- buffered outputs that settle into a 2 pF switched sampling capacitor at 10 kS/s
- a drawn and LVS-clean core (one transconductor with its common-mode feedback and MIM pair), which every figure below simulates extracted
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
| inp, inn | input | common mode 0.55 V nominal; 60 mVpp differential is the THD test level | differential input, specified with 10 kOhm of source resistance on each side; its common mode is the filter's common-mode reference, and the averaging resistors load it with 5.74 MOhm differentially |
| iref | input | 10 nA into the pin | reference current into an NMOS diode to vss |
| code0, code1, code2 | input | 0 V or vdd, one-hot | code0 selects 200 Hz, code1 2 kHz, code2 20 kHz |
| vtune | input | input common mode - 60 mV to + 60 mV | f0 trim; vtune above the input's common mode raises f0 |
| lpp, lpn | output | about the input's common mode plus one PMOS source-gate drop | buffered low-pass output |
| bpp, bpn | output | as lpp, lpn | buffered band-pass output |

## Electrical characteristics

Every figure below comes from the whole run of `make test` made before the rest of the filter was drawn, with only the core extracted (signoff run of signoff/lulfilt.toml and signoff/lulfilt_integrator.toml, from a clean clone). The README's results table holds the last whole run, on the drawn macro. Least and greatest are taken over the five locked corners (tt at 1.8 V and 27 C; ss and ff at 1.62 V or 1.98 V, 0 C or 70 C, with MIM and resistors at their matching extreme), or over 20 fixed mismatch seeds at tt where the row says so, and typical is tt with no mismatch. "Extracted" means that all four transconductors and both integrators are simulated from the extraction of the drawn core (capacitance only), while the bias mirror, the Vg bias, the input average, the buffers and the wiring between blocks are schematics. Every output is loaded with the ADC model (2 pF switched at 10 kS/s) and every input is fed through 10 kOhm.

| Parameter | Conditions | Least | Typical | Greatest | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|
| LP passband gain, 200 Hz code | vtune trimmed to f0 = 200 Hz | -0.167 dB | 0.023 dB | 0.195 dB | ±0.5 dB | trim | extracted |
| LP passband gain, 2 kHz code | vtune trimmed to f0 = 2 kHz | -0.132 dB | 0.009 dB | 0.135 dB | ±0.5 dB | trim | extracted |
| LP passband gain, 20 kHz code | vtune trimmed to f0 = 20 kHz | -0.174 dB | -0.074 dB | -0.001 dB | ±0.5 dB | trim | extracted |
| LP passband gain, 200 Hz code, mismatch | 20 seeds at tt | -0.185 dB | 0.023 dB | 0.334 dB | ±0.5 dB | trim | extracted |
| LP passband gain, 2 kHz code, mismatch | 20 seeds at tt | -0.222 dB | 0.009 dB | 0.328 dB | ±0.5 dB | trim | extracted |
| LP passband gain, 20 kHz code, mismatch | 20 seeds at tt | -0.248 dB | -0.074 dB | 0.202 dB | ±0.5 dB | trim | extracted |
| LP gain change with the input's common mode | input common mode 5 mV up or down, vtune held, tt | -0.017 dB | | 0.017 dB | none | trim | extracted |
| Q, 200 Hz code | trimmed | 0.987 | 0.999 | 1.006 | 0.9 to 1.1 | trim | extracted |
| Q, 2 kHz code | trimmed | 0.993 | 1.001 | 1.007 | 0.9 to 1.1 | trim | extracted |
| Q, 20 kHz code | trimmed | 1.014 | 1.022 | 1.033 | 0.9 to 1.1 | trim | extracted |
| Q, 200 Hz code, mismatch | 20 seeds at tt | 0.963 | 0.999 | 1.040 | 0.9 to 1.1 | trim | extracted |
| Q, 2 kHz code, mismatch | 20 seeds at tt | 0.967 | 1.001 | 1.043 | 0.9 to 1.1 | trim | extracted |
| Q, 20 kHz code, mismatch | 20 seeds at tt | 0.990 | 1.022 | 1.056 | 0.9 to 1.1 | trim | extracted |
| Lowest f0 | 200 Hz code, vtune 60 mV below the input's common mode | 32.0 Hz | 47.2 Hz | 67.3 Hz | at most 200 Hz | range | extracted |
| Highest f0 | 20 kHz code, vtune 60 mV above the input's common mode | 24.79 kHz | 29.03 kHz | 32.79 kHz | at least 20 kHz | range | extracted |
| f0 rise at the top of vtune | 2 kHz code, against vtune at the input's common mode | 55.4 % | 56.9 % | 57.6 % | at least 15 % | tune | extracted |
| f0 fall at the bottom of vtune | 2 kHz code, against vtune at the input's common mode | 65.7 % | 70.9 % | 74.4 % | at least 15 % | tune | extracted |
| THD, LP output | 60 mVpp differential at 200 Hz, 2 kHz code, trimmed | -68.6 dB | -61.7 dB | -55.8 dB | at most -40 dB | thd | extracted |
| LP gain in transient | same tone, from the ADC samples | -0.099 dB | 0.042 dB | 0.165 dB | ±0.5 dB | thd | extracted |
| LP gain after power-up and each code step | tone at f0/10 of the 200 Hz, 2 kHz and 20 kHz codes, tt only | -0.021 dB | | 0.091 dB | ±0.5 dB | walk | extracted |
| Common-mode phase margin, BP node | 200 Hz, 2 kHz and 20 kHz codes | 68.8 deg (20 kHz) | 71.1 deg (20 kHz) | 84.4 deg (200 Hz) | at least 45 deg | cmfb | extracted |
| Common-mode phase margin, LP node | 200 Hz, 2 kHz and 20 kHz codes | 83.5 deg (20 kHz) | 84.2 deg (20 kHz) | 88.3 deg (200 Hz) | at least 45 deg | cmfb | extracted |
| Common-mode phase margin of the drawn integrator alone | least of the three codes | 82.2 deg | 82.8 deg | 83.5 deg | at least 45 deg | core | extracted (whole cell) |
| Start-up | supply ramp to both nodes within 10 mV of the input's common mode, 200 Hz code | 0.063 ms | 0.089 ms | 0.100 ms | at most 20 ms | startup | extracted |
| Supply current | 20 kHz code, ADC load switching, tt only | | 2.10 uA | | at most 2.5 uA | supply | extracted |
| Off-leg leakage | share of the 200 Hz code's branch current, every code low, 70 C | 0.50 % | 0.56 % | 0.64 % | at most 1 % | leak | extracted |
| Dynamic range | 20 kHz code, THD-limited input over output noise from .noise | 54.4 dB | 55.4 dB | 57.0 dB | at least 50 dB (stretch) | dr | extracted, noise estimated |
| Model f0 error, 200 Hz code | model against transistors, vtune at the input's common mode | -1.59 % | -1.42 % | -1.26 % | ±3 % | model | model |
| Model f0 error, 2 kHz code | as above | -1.04 % | -0.95 % | -0.90 % | ±3 % | model | model |
| Model f0 error, 20 kHz code | as above | 0.91 % | 1.39 % | 1.83 % | ±3 % | model | model |

The output noise in the dynamic range row is an estimate from ngspice's .noise analysis of the filter. ngspice has no periodic noise analysis and its devices are silent in transient, so noise folded by the ADC's sampling is not in that figure. The input average's poly resistors are silent in ngspice's .noise too. Their noise reaches each input at about 0.7 nV per root hertz against the 10 kOhm source's 12.9 nV, so the figure leaves out less than 0.01 dB.

Over 100 further mismatch seeds at tt (seed 7), the LP gain has a sigma of 0.169, 0.173 and 0.134 dB at the 200 Hz, 2 kHz and 20 kHz codes, and no sample lies outside ±0.5 dB (trim bench, extracted core).

## Typical curves

![LP and BP responses](plots/response.png)

The low-pass and band-pass responses at the three codes, each trimmed to its target f0 (trim bench, tt, on the drawn macro).

![f0 against vtune](plots/f0_vtune.png)

f0 against vtune at 0, 27 and 70 C. The lines are the model fitted at 27 C (make sweeps); the points are the transistor filter (tuning bench, tt, on the drawn macro). The model carries temperature through Ut in every term of its law and through I_B, whose line it takes from the bias mirror at 0 C and 70 C. Its 0 C and 70 C lines are predictions from the 27 C fit, and they lie within a few percent of the points, furthest at the 20 kHz code at 0 C.

![THD against amplitude](plots/thd_amplitude.png)

THD of the low-pass output against the differential input amplitude, with a tone at a tenth of each code's target f0 (model, make sweeps). The model overstates the distortion at small amplitude: at 60 mVpp and the 2 kHz code it reads -57.4 dB with vtune at the input's common mode, where the transistor filter reads -61.1 dB (thd bench, tt, on the drawn macro). Above 320 mVpp its fitted transfer is held at the edge of the fitted range, so the 400 mVpp and 600 mVpp points show that clipping rather than the transconductor. Use these curves for the trend with amplitude, and the transistor figure for the limit.

![Common-mode loop](plots/cmfb_loop_bp.png)

Gain and phase of the BP node's common-mode loop at the three codes (cmfb bench, tt, on the drawn blocks, since the bench builds its own copy of the biquad from them). The BP node, which carries three transconductors, has the lower margin of the two nodes.

## Application information

**Input common mode.** Each transconductor's Gm follows the common mode of its own inputs. The filter's nodes follow the input's common mode, so the low-pass gain and Q do not: moving the input's common mode 5 mV either way with vtune held changes the low-pass gain by at most 0.017 dB (trim bench, tt, every code). f0 follows vtune less the input's common mode, by -1.35 % per mV at the 2 kHz code (tune bench, tt, vtune at the input's common mode). Drive vtune from the same level that sets your current-sense amplifier's common mode. A trim made with the amplifier connected absorbs its static offset. The span of vtune covers the corners with the amplifier's common mode up to 5 mV off vtune's reference: with 5 mV in the worse direction the 200 Hz code still reaches 70.5 Hz at ff_cold and the 20 kHz code 24.4 kHz at ss_hot (range bench).

**Codes.** Drive exactly one code pin high. With every code pin low the filter is unbiased and its nodes drift. With two pins high their bias legs add, so code0 with code1 gives about 1.07 times the 2 kHz code's current (legs of 1 and 14 units). You can change the code while the filter runs. The walk bench powers up at the 200 Hz code, changes to 2 kHz at 65 ms and to 20 kHz at 80 ms, and the low-pass gain of a tone at f0/10 of each code is within 0.1 dB of 0 dB after each change (0.091 dB at the 200 Hz code, walk bench, tt, on the drawn macro).

**Trim.** vtune trims f0 by moving vg. With vtune at the input's common mode the codes sit at 182 Hz, 2.23 kHz and 20.2 kHz at tt and 27 C (tuning bench), and they trim at +6.6 mV, -7.6 mV and -0.9 mV (trim bench, tt). The 2 kHz code sits above its target so that it trims where the degeneration device carries enough of the input for THD at 60 mVpp to stay below -55 dB at every corner. Over the corners the trims run from -20.6 mV (2 kHz code, ff_cold) to +49.6 mV (200 Hz code, ss_hot), and the span of ±60 mV covers them with 5 mV left for the driver's common mode.

**Start-up.** A power-on kick in the bias mirror starts every bias line at microamps as the supply ramps, and both nodes settle within 10 mV of the input's common mode in 0.06 ms to 0.10 ms at the 200 Hz code (startup bench). The kick fires on the supply ramp only. If you raise a code after the filter sat with every code low, the bias starts from the code's own current and settles within about 17 ms at ss, 0 C, 1.62 V. A supply step within the supply range fires part of the kick and moves I_B by up to 20 % for a few ms. iref must be valid when vdd ramps.

**ADC load.** Each output buffer is a PMOS source follower biased at 100 nA. After each reset it recharges the ADC's 2 pF sampling capacitor in about 30 us of the 50 us track phase (thd bench, tt), so take the ADC sample at the end of each track phase, as the benches do.

**Reference current.** iref must source 10 nA into the pin. The code currents are copies of it, so f0 before trim moves roughly in proportion to iref.

## Model

model/lulfilt_model.sv is a real-number, timed SystemVerilog model of the biquad that Icarus Verilog runs (iverilog -g2012). Each transconductor follows 1/Gm = a + b·exp(-(vtune - v_icm)/(n·Ut)), with a = A_T·T·s and b = B_T·T·s per code, where s is I_B at the fit's temperature over I_B at the run's, n for all codes, v_icm the common mode of its own inputs, and a large-signal transfer i = Gm·(vd + k3·vd³ + k5·vd⁵) fitted to the block's DC sweep up to 160 mV and held at its edge value beyond it. I_B of each code follows a line through the bias mirror's I_B at 0 C and 70 C. The model bench (benches/model.tcl) fits these parameters at each corner from runs of one transconductor biased from lulfilt_bias and lulfilt_vgbias, measures each node's capacitance and common-mode offset, and compares the model's f0 with the transistor filter with vtune at the input's common mode (rows model_f0_*, in the table above).

Fitted at 27 C and run at 0 C and 70 C, the model reads within 2.4 % of the transistor filter at the 200 Hz and 2 kHz codes, and up to 5.1 % high at the 20 kHz code at 0 C (4.6 % at tt; model bench, f0_err_temp_worst_pct, signoff sim at the five corners on the drawn macro). This misses the model's goal of 3 %, and the design notes give its cause. Fit the model at the temperature that you simulate, as the model bench does for the model_f0 rows.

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

## Rows not met

Every row of the specification is met on the extracted macro at every corner and over the 20 fixed mismatch seeds, and the macro's own row (LP gain on the drawn filter) is met at every corner (signoff/lulfilt_macro.toml, last whole run of `make test`). The figures in the tables above come from the run before the macro was drawn, as their run names say. The bound of 0.25 dB on the LP gain's change with the input's common mode is held by the project's own check in `make test`, because signoff's goals read only the rows' figures. The model's goal of 3 % across temperature is missed (5.1 % at worst, see Model) and stands in signoff/pending.
