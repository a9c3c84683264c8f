# lulfilt

lulfilt_tuned is an always-on, programmable gm-C low-pass and band-pass biquad for SKY130 with a background f0 tuning loop, built from transistors. It sits between a battery current-sense amplifier and a 10 kS/s telemetry ADC in a power-management chip. The filter, lulfilt, is drawn as one macro: four identical weak-inversion Kaiser transconductors form a Tow-Thomas two-integrator loop with MIM integrating capacitors, a decade bias mirror sets f0 near 200 Hz, 2 kHz or 20 kHz, and vtune moves f0 by tens of percent through the gate voltage of each transconductor's triode degeneration device. Q is 1, set by the bias of the damping transconductor alone. Every common-mode loop takes the input pair's own average as its reference, so the nodes follow the driver's common mode and the low-pass gain does not, within 5 mV of 0.55 V, where every figure here was taken.

The loop sets vtune itself. A copy of one of the filter's integrators, on the filter's own bias lines, integrates a step dV for N periods of the ADC's clock (N = 100, 10 and 2 at the three codes), and two auto-zeroed comparators test the result against a window about K·dV, so f0 at lock depends on resistor ratios of one ladder and on the clock. A SystemVerilog controller steps a hold capacitor by switched-capacitor packets, which halve at each sign change and stop inside the window. The loop's blocks are schematics so far, and the filter is simulated from the drawn macro's extraction.

```
  inp,inn --+------------------------------------------------> lulfilt (drawn) ---> lpp,lpn, bpp,bpn
            |                                                      ^ vtune      | nb, vg, pbuf
            v                                                      |            v
      lulfilt_average --icm--> lulfilt_pump (hold capacitor, auto mux) <-- vtune pin
                               ^ up, dn, size, share                    |
      lulfilt_ladder --steps--> lulfilt_refint (copy of one integrator, choppers, reset)
            |  thresholds          | outp, outn
            v                      v
      2 x lulfilt_comparator --cmp_hi, cmp_lo--> lulfilt_tune (SystemVerilog) <-- clk, rst_n, auto, code
                                                   | phases and packets through lulfilt_drive pairs
```

The [datasheet](doc/datasheet.md) gives the electrical characteristics over corners and mismatch, the typical curves, application information and the SystemVerilog model.

The transconductor follows A. Yúfera and A. Rueda, "Programmable Low-Voltage Continuous-Time Filter for Audio Applications" (section 2 for the transconductor, section 3 for the biquad and its tuning).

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

## Results

The tables below are signoff's own tables (build/signoff/NAME/spec/table.md), spliced in unchanged by `make results` after the last whole run of `make test`. The first is the filter (signoff/lulfilt.toml), simulated on the extraction of the whole drawn macro, the second the drawn core alone (signoff/lulfilt_integrator.toml), and the third the macro alone (signoff/lulfilt_macro.toml). Each row's bench is the part of its figure before the dot in the locked limits (for example trim.gain_200_db comes from the trim bench), and the Where column gives the corner, or the mismatch sample at tt, that set the worst value. The Status column says whether the figure comes from the schematic or from the extracted layout.

<!-- results begin -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| low-pass passband gain, 200 Hz code, after Vg trim | at least -0.5, at most 0.5 | 0.16063 | dB | ff_cold | -0.15823 | 0.16063 | met |
| low-pass passband gain, 2 kHz code, after Vg trim | at least -0.5, at most 0.5 | -0.13264 | dB | ss_cold | -0.13264 | 0.13045 | met |
| low-pass passband gain, 20 kHz code, after Vg trim | at least -0.5, at most 0.5 | -0.17055 | dB | ss_cold | -0.17055 | -0.027989 | met |
| low-pass passband gain, 200 Hz code, fixed-seed mismatch | at least -0.5, at most 0.5 | -0.32869 | dB | tt sample 6 | -0.32869 | 0.23892 | met |
| low-pass passband gain, 2 kHz code, fixed-seed mismatch | at least -0.5, at most 0.5 | -0.35468 | dB | tt sample 6 | -0.35468 | 0.19168 | met |
| low-pass passband gain, 20 kHz code, fixed-seed mismatch | at least -0.5, at most 0.5 | -0.35921 | dB | tt sample 6 | -0.35921 | 0.091833 | met |
| Q, 200 Hz code, after Vg trim | at least 0.9, at most 1.1 | 0.99251 |  | ff_hot | 0.99251 | 1.002 | met |
| Q, 2 kHz code, after Vg trim | at least 0.9, at most 1.1 | 1.0078 |  | ss_hot | 0.99464 | 1.0078 | met |
| Q, 20 kHz code, after Vg trim | at least 0.9, at most 1.1 | 1.0389 |  | ff_hot | 1.0067 | 1.0389 | met |
| Q, 200 Hz code, fixed-seed mismatch | at least 0.9, at most 1.1 | 1.0437 |  | tt sample 3 | 0.96522 | 1.0437 | met |
| Q, 2 kHz code, fixed-seed mismatch | at least 0.9, at most 1.1 | 1.0461 |  | tt sample 3 | 0.96966 | 1.0461 | met |
| Q, 20 kHz code, fixed-seed mismatch | at least 0.9, at most 1.1 | 1.0578 |  | tt sample 3 | 0.99322 | 1.0578 | met |
| f0 at the 200 Hz code with vtune at the low end of its span | at most 200 | 59.024 | Hz | ff_hot | 36.212 | 59.024 | met |
| f0 at the 20 kHz code with vtune at the high end of its span | at least 20000 | 23922 | Hz | ff_hot | 23922 | 32716 | met |
| f0 rise at the high end of vtune, 2 kHz code | at least 15 | 55.291 | % | ff_hot | 55.291 | 57.845 | met |
| f0 fall at the low end of vtune, 2 kHz code | at least 15 | 65.651 | % | ff_hot | 65.651 | 74.443 | met |
| THD at the low-pass output, 60 mVpp differential at 200 Hz, 2 kHz code | at most -40 | -55.629 | dB | ss_cold | -68.75 | -55.629 | met |
| whole circuit in transient with the ADC load: 200 Hz tone gain at the 2 kHz code | at least -0.5, at most 0.5 | 0.1609 | dB | ff_cold | -0.0994 | 0.1609 | met |
| power-up, then passband gain at the 200 Hz code | at least -0.5, at most 0.5 | 0.0913 | dB | tt | 0.0913 | 0.0913 | met |
| passband gain after stepping to the 2 kHz code | at least -0.5, at most 0.5 | 0.0147 | dB | tt | 0.0147 | 0.0147 | met |
| passband gain after stepping to the 20 kHz code | at least -0.5, at most 0.5 | -0.0189 | dB | tt | -0.0189 | -0.0189 | met |
| common-mode loop phase margin, BP node, 200 Hz code | at least 45 | 81.563 | deg | ff_cold | 81.563 | 84.302 | met |
| common-mode loop phase margin, BP node, 2 kHz code | at least 45 | 76.005 | deg | ff_cold | 76.005 | 80.813 | met |
| common-mode loop phase margin, BP node, 20 kHz code | at least 45 | 68.816 | deg | ff_cold | 68.816 | 73.446 | met |
| common-mode loop phase margin, LP node, 200 Hz code | at least 45 | 87.378 | deg | ff_cold | 87.378 | 88.27 | met |
| common-mode loop phase margin, LP node, 2 kHz code | at least 45 | 85.971 | deg | ff_cold | 85.971 | 87.458 | met |
| common-mode loop phase margin, LP node, 20 kHz code | at least 45 | 83.634 | deg | ff_cold | 83.634 | 84.631 | met |
| supply ramp to both nodes within 10 mV of vcm, 200 Hz code | at most 20 | 0.10001 | ms | ss_hot | 0.062819 | 0.10001 | met |
| vdd current at the 20 kHz code, ADC load switching | at most 2.5 | 2.2995 | uA | tt | 2.2995 | 2.2995 | met on the schematic |
| off-leg leakage as a share of the 200 Hz code's branch current, at 70 C | at most 1 | 0.29421 | % | ss_cold temp=70 | 0.27781 | 0.29421 | met |
| model f0 against the transistors, 200 Hz code | at least -3, at most 3 | -1.555 | % | ff_cold | -1.555 | -1.2565 | met |
| model f0 against the transistors, 2 kHz code | at least -3, at most 3 | -1.0047 | % | ff_hot | -1.0047 | -0.8459 | met |
| model f0 against the transistors, 20 kHz code | at least -3, at most 3 | 2.2004 | % | ss_cold | 0.89867 | 2.2004 | met |
| f0 at lock against 2 kHz, 2 kHz code, loop started from reset | at least -5, at most 5 | -1.6332 | % | ss_cold | -1.6332 | -0.1544 | met on the schematic |
| whole circuit with the loop acquiring at the 20 kHz code: filter f0 against 20 kHz after lock | at least -5, at most 5 | -2.3771 | % | tt | -2.3771 | -2.3771 | met on the schematic |
| failed checks of the controller's self-checking bench | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| controller outputs still unknown after reset | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| THD-limited input over integrated output noise from .noise, 20 kHz code | at least 50 | 54.489 | dB | ss_hot | 54.489 | 57.077 | met (stretch) |
| model THD less transistor THD, 60 mVpp | at least -3, at most 3 | 1.9763 | dB | tt | 1.9763 | 1.9763 | met |
| model THD less transistor THD, 200 mVpp | at least -3, at most 3 | -0.64811 | dB | tt | -0.64811 | -0.64811 | met |
| f0 at lock against 20 kHz, 20 kHz code, loop started from reset | at least -5, at most 5 | -2.3594 | % | ss_hot lockcode=2 | -2.3594 | -1.3796 | met on the schematic |
| f0 at lock against 20 kHz, 20 kHz code, fixed-seed mismatch | at least -5, at most 5 | -4.3218 | % | tt lockcode=2 sample 1 | -4.3218 | 1.2349 | met on the schematic |
| LP output at the ADC's samples, loop in lock against loop frozen, DC input | at most 60 | 4.6873 | uV | tt | 4.6873 | 4.6873 | met on the schematic |
| LP output at the ADC's samples, loop in lock against loop frozen, tone at f0/10 | at most 60 | 10.685 | uV | tt | 10.685 | 10.685 | met on the schematic |
| worst off current of a switch on the reference integrator's capacitor pair, 150 mV across, 200 Hz code | at most 0.3 | 0.1436 | pA | ff_hot | 0.0011329 | 0.1436 | met on the schematic |
| hold node's drift over one decision at the 200 Hz code (10.2 ms), no packets, auto high | at least -100, at most 100 | 91.097 | uV | ff_cold | -15.694 | 91.097 | met on the schematic |
| net current of the ladder into icm | at least -100, at most 100 | 0 | pA | tt | 0 | 0 | met on the schematic |
| LP gain change with the input's common mode 5 mV up, vtune held, 200 Hz code | at least -0.25, at most 0.25 | 0.025704 | dB | ff_cold | 0.00070961 | 0.025704 | met |
| LP gain change with the input's common mode 5 mV down, vtune held, 200 Hz code | at least -0.25, at most 0.25 | -0.026484 | dB | ff_cold | -0.026484 | -0.00075902 | met |
| LP gain change with the input's common mode 5 mV up, vtune held, 2 kHz code | at least -0.25, at most 0.25 | 0.019029 | dB | ff_cold | 0.0032483 | 0.019029 | met |
| LP gain change with the input's common mode 5 mV down, vtune held, 2 kHz code | at least -0.25, at most 0.25 | -0.020222 | dB | ff_cold | -0.020222 | -0.0035811 | met |
| LP gain change with the input's common mode 5 mV up, vtune held, 20 kHz code | at least -0.25, at most 0.25 | 0.014259 | dB | ff_cold | -0.0026365 | 0.014259 | met |
| LP gain change with the input's common mode 5 mV down, vtune held, 20 kHz code | at least -0.25, at most 0.25 | -0.013676 | dB | ff_cold | -0.013676 | 0.0021593 | met |
| model f0 fitted at 27 C against the transistors at 0 C and 70 C, worst of the three codes | at least -3, at most 3 | -2.9 | % | ss_cold | -2.9 | -2.8053 | met |

Copied unchanged from /tmp/ci-check/build/signoff/lulfilt/spec/table.md by scripts/splice_table.tcl.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| common-mode loop phase margin of the drawn integrator alone, least of the 200 Hz, 2 kHz and 20 kHz codes | at least 45 | 82.14 | deg | ff_cold | 82.14 | 83.329 | met |

Copied unchanged from /tmp/ci-check/build/signoff/lulfilt_integrator/spec/table.md by scripts/splice_table.tcl.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| low-pass passband gain of the drawn filter, 2 kHz code, after Vg trim | at least -0.5, at most 0.5 | -0.13264 | dB | ss_cold | -0.13264 | 0.13045 | met |

Copied unchanged from /tmp/ci-check/build/signoff/lulfilt_macro/spec/table.md by scripts/splice_table.tcl.

<!-- results end -->

Rows that are missed, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Ports

lulfilt_tuned (ip/lulfilt_tuned.spice) has these ports:

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, shared by the filter, the loop and the controller |
| inp, inn | input | differential input, common mode 0.55 V, with the figures shown within 5 mV of it; the common mode is the filter's common-mode reference |
| iref | input | 10 nA reference current sourced into the pin (an NMOS diode to vss) |
| code0, code1, code2 | input | decade code at supply levels: code0 gives the 200 Hz code, code1 2 kHz, code2 20 kHz |
| vtune | input | manual f0 trim while auto is low, 60 mV either side of the input's common mode; unused while auto is high |
| clk | input | the ADC's 10 kHz sample clock, 0 V to vdd; its period is the loop's time reference |
| rst_n | input | active-low reset of the controller; the hold capacitor is emptied while it is low |
| auto | input | high: the loop drives the filter's vtune; low: the vtune pin does, and the loop sends no packet |
| lock | output | high while the copy lands inside the window; low while auto is low, after reset, a code change or a loss of lock. Valid only while clk runs. Can stay low at the 20 kHz code while the ADC load switches |
| lpp, lpn | output | buffered low-pass output into the ADC's sampling capacitor |
| bpp, bpn | output | buffered band-pass output into the ADC's sampling capacitor |

The filter macro lulfilt has the same filter ports (vtune is its trim input) and three bias outputs for the loop: nb (the selected code's tail gate line), vg (the degeneration gate line) and pbuf (the buffers' fixed 10 nA PMOS line). Load them with gates only.

The code pins are meant to be one-hot. With every code pin low the filter is unbiased, and a transconductor tail still carries tens of pA at 70 C. With two pins high their bias legs add, so code0 and code1 together give about 1.07 times the 2 kHz code's current (legs of 1 and 14 units). The bias mirror is kicked on by the supply ramp. A code raised after the filter sat with every code low gets no kick and settles within about 17 ms at ss, 0 C, 1.62 V (Design review, finding K3).

The gain of each transconductor follows the common mode of its own inputs. Because every node follows the input's common mode, the low-pass gain moves by at most 0.017 dB at tt and 0.026 dB at ff_cold when the input's common mode moves 5 mV either way with vtune held (trim bench, every code, rows gain_incm_*). f0 follows vtune less the input's common mode instead, by -1.35 % per mV of input common mode at the 2 kHz code (tune bench, tt, vtune at the input's common mode), so drive vtune from the same level that sets your driver's common mode. The span of vtune covers the corners with the driver's common mode up to 5 mV off that level: f0 at the 200 Hz code reaches 66.4 Hz and the 20 kHz code 23.5 kHz at ff_hot with the driver 5 mV off in the worse direction (range bench on the drawn macro, `signoff sim signoff/lulfilt.toml range --corner ff_hot,ss_hot,ff_cold --at incm=0.005,-0.005`).

## Macro

The whole filter is drawn as one macro, lulfilt, 562.2 um by 212.8 um (119,640 um2, signoff's lulfilt.area_um2 from signoff/lulfilt_macro.toml). The four transconductors share one row: the damping transconductor gm2 and the input transconductor gm1 as bare lulfilt_ota cells, then the two integrators, each a lulfilt_ota with its MIM pair above it. Because all four are the same drawn cell at the same height, every bus of one kind lies at the same height in all of them, and the buses that carry one net (the BP node's outputs and sense inputs, icm, vg and nb) are joined straight across the gaps. The decade bias stands in a column at the left edge, the Vg bias sits above gm2, and the input average and both buffers sit above gm1, the buffers flush with the top edge. The LP make-up capacitors stand beside the LP integrator at the right edge. The bias lines (nb, pb, pbuf) and the LP node's feed to its buffer run in a band between the row and the blocks above it, with nb furthest from the LP lines.

![Layout of the lulfilt macro](doc/layout.png)

`make layout` draws every cell with Magic from the kit's device generators and writes build/layout/CELL.gds for each drawn cell and build/layout/lulfilt.lef for the macro. The LEF gives each pin on its top layer at the edge and covers the rest of the cell as an obstruction. Each block has its own script in layout/ (lulfilt_integrator.tcl draws lulfilt_ota and lulfilt_integrator), layout/draw.tcl holds the drawing procedures that they share, and layout/lulfilt.tcl places the blocks and draws the wiring between them with explicit straps. Neither the GDS nor the LEF is committed. signoff/lulfilt_macro.toml runs DRC (Magic and KLayout), LVS and extraction on every drawn cell and checks the LEF against the macro's layout.

| Cell | Size | Area (signoff) |
|---|---|---|
| lulfilt_ota | 117.0 um by 141.5 um | 16,560 um2 |
| lulfilt_integrator | 129.6 um by 211.8 um | 27,462 um2 |
| lulfilt_bias | 38.3 um by 170.2 um | 6,520 um2 |
| lulfilt_vgbias | 113.2 um by 49.8 um | 5,639 um2 |
| lulfilt_buffer | 27.2 um by 23.7 um | 645 um2 |
| lulfilt_average | 38.7 um by 54.6 um | 2,110 um2 |
| lulfilt | 562.2 um by 212.8 um | 119,640 um2 |

Every pin is at the macro's edge. Positions are the centre of the pin in um from the macro's lower left corner.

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

Every matched device is written in its schematic finger by finger as it is drawn, and each block keeps its dummies and its own taps. The transconductor is placed in six rows inside a p-tap ring on vss, with the PMOS row in its own n-well and n-tap ring on vdd:

| Row | Order, with a dummy at each end |
|---|---|
| PMOS loads and CMFB diodes, 6/6 | MDX1 MLA1 MLB1 MDY1 MDY2 MDX2 MDY3 MLB2 MLA2 MDX3 |
| followers M1, 6/10 | M1A1 M1B1 M1B2 M1A2 |
| degeneration M2, 22/5.5 | M2A1 M2B1 M2B2 M2A2 |
| tails, 24/10 | MTA1 MTB1 MTB2 MTA2 |
| DDA tails, 24/10 | MDT1A MDT2A MDT2B MDT1B MDT1C MDT2C |
| DDA pairs, 6/10 | MD1A MD3A MD2A MD2B MD4B MD4A MD3B MD1B |

The followers, the two halves of the degeneration device and the tails are common-centroid. The loads of each output sit symmetric about the centre, with the three cmy diode units beside the centre (their centroid is a sixth of a slot off it, since three units in ten slots cannot share it exactly). In the DDA row the sense fingers (MD1, MD3) sit outside the reference fingers (MD2 on cmrp, MD4 on cmrn), and the two pairs' reference fingers sit on opposite sides of the centre, so a linear gradient cancels in the sum that sets the output common mode. The eight 27.75 um MIM units of an integrator form a checkerboard of the outp and outn plates in two rows above the transconductor.

In the bias the pb diode and its nb and nbq copies share one row (PB1 PNB1 PNBQ1 PNBQ2 PNB2 PB2) and the nb and nbq diodes another (NB1 NBQ1 NBQ2 NB2 NB3 NBQ3 NBQ4 NB4), both common-centroid with dummies. The Vg bias draws its replica follower, replica M2 and replica tail in the same finger widths and orientation as M1, M2 and the tails of the core. Each buffer interdigitates the ten fingers of its two current sources, and the two averaging resistors are identical serpentines side by side.

Three planted layout and netlist faults guard the drawing: swapped_output lands one follower finger's drain on the wrong output of the transconductor, mirror_finger puts a finger of the nbq copy on the nb line of the bias, and copied_leg changes the bias netlist's 20 kHz leg without the drawing. LVS reports each of them.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice 45 with its XSPICE d_cosim library for Icarus, Magic, netgen, KLayout, Icarus Verilog, Tcl with tcllib, GNU make, and `signoff`, the project's sign-off command. `make plots` also needs gnuplot, which is Debian's package gnuplot-nox. scripts/plots.tcl runs `apt-get install -y gnuplot-nox` when gnuplot is missing, which needs root, or you can install it yourself first with `apt-get install gnuplot-nox`. CI does not run `make plots`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

```
make sim     # the walk bench at tt: power-up, then each code with a tone at f0/10
make test    # exactly what CI runs: the drawn macro, signoff run on every configuration, the pending list, the script tests
```

Other targets:

| Target | What it does |
|---|---|
| make layout | draws every cell with Magic into build/layout, with the macro's LEF (GDS and LEF are never committed) |
| make picture | renders the macro to doc/layout.png with KLayout |
| make results | splices signoff's tables of the last whole run into this README |
| make crossings | runs trim, cmfb, startup, leak, tune and range at the four corner crossings of doc/crossings.rst; `tclsh scripts/crossings_tables.tcl doc/crossings.rst build/crossings` then writes that document's results |
| make sweeps | fits the model at tt and runs it over code, vtune, temperature and amplitude into doc/sweeps (outside CI) |
| make plots | draws the datasheet's plots into doc/plots from transistor runs at tt and the model sweeps (outside CI) |

`make test` took 1436 s on 8 cores in the last full run (commit df72880, from a clean clone with an empty HOME, with the whole macro drawn and extracted), against the aim of 25 minutes (1500 s). The run before it, at commit 70cc4c7, took 1508 s. Most of it is the lock bench's 30 transients of the loop with the extracted filter; the three configurations run side by side. `.ci/run` installs the Debian packages that the project calls and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, with the reason for each device size beside it; hand-written except the pump's 127 packet unit lines, which scripts/pump_units.tcl types out |
| rtl/ | the tuning loop's controller lulfilt_tune in synthesisable SystemVerilog, and its wrapper for ngspice's d_cosim |
| model/ | the real-number SystemVerilog models of the biquad and of the loop's analog side, their self-checking testbenches, the controller's reset test, and the controller's simulation views for ngspice |
| layout/ | one Magic Tcl script a block, the macro's script, the drawing procedures they share, and the script that renders the macro's picture |
| benches/ | ngspice decks, the shared fixture and ADC load model, and the Tcl scripts that turn sampled waveforms into figures |
| signoff/ | the locked limits, the three configurations (the filter, kind models; the drawn core, kind analog; the macro, kind analog), and the pending list |
| crossings/ | a configuration that adds the four corner crossings to the filter's, for runs outside CI |
| datasheet/ | a configuration that adds the f0 tuning bench for the datasheet's curves, for runs outside CI |
| loop/ | a configuration that adds the reference integrator's and the comparator's block benches and the 200 Hz code's lock row, for runs outside CI (`signoff sim loop/lulfilt.toml refint --corner tt`, `signoff sim loop/lulfilt.toml lock --corner tt --samples 0 --at lockcode=0`) |
| doc/ | the datasheet, the design review table, the design notes, the corner crossings, the model sweeps and the plots |
| scripts/ | the model's fit and run procedures, the sweeps and plot scripts, the crossings tables, the script that types out the pump's packet units, and the script that splices signoff's tables into this README |
| tests/ | tests of the Tcl scripts and the model, their case files, and the planted faults |
