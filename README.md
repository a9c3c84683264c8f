# lulfilt

lulfilt is an always-on, programmable gm-C low-pass and band-pass biquad for SKY130, built from transistors. It sits between a battery current-sense amplifier and a 10 kS/s telemetry ADC in a power-management chip. Four identical weak-inversion Kaiser transconductors form a Tow-Thomas two-integrator loop with MIM integrating capacitors. A decade bias mirror sets f0 near 200 Hz, 2 kHz or 20 kHz, and one pin (vtune) trims f0 by tens of percent through the gate voltage of each transconductor's triode degeneration device. Q is 1, set by the bias of the damping transconductor alone. The filter draws about 1.7 uA at its highest code.

The transconductor follows A. Yúfera and A. Rueda, "Programmable Low-Voltage Continuous-Time Filter for Audio Applications" (section 2 for the transconductor, section 3 for the biquad and its tuning).

```
     code0..2   iref 10 nA             vtune            vcm
        |          |                     |               |
   +----v----------v---+  nb nbq nbi  +--v----------+   |
   | lulfilt_bias       |------------>| lulfilt_    |   |
   | decade mirror      |  pb, pbuf   | vgbias      |-- vg to every transconductor
   +--------------------+             +-------------+   |
   inp,inn  +-----+  BP node   +------------+  LP node  |
   -------->| gm1 |--+-------->| gm3 + C2   |--+--------------> lulfilt_buffer --> lpp, lpn
            +-----+  |         +------------+  |        |
            +-----+  |   C1 in the gm4 integrator       |
         +->| gm2 |--+  (damping, BP to BP, crossed)    |
         |  +-----+  |         +------------+  |        |
         +-----------+<--------| gm4 + C1   |<-+  (LP to BP, crossed)
                     |         +------------+           |
                     +----------------------------------------> lulfilt_buffer --> bpp, bpn
```

## Results

Every figure comes from `signoff run signoff/lulfilt.toml`, on the schematic netlists (no block is drawn yet), at the corners of the specification and, for the rows marked with seeds, in a fixed-seed mismatch run at tt. The Bench column names the bench that made each figure. The table is generated from the run's values, so it says which corner or sample gave the least and the greatest value.

<!-- results begin -->
<!-- results end -->

Rows that are missed, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | differential input, whose common mode must equal vcm |
| vcm | input | common-mode reference, 0.55 V nominal, drives gates only |
| iref | input | 10 nA reference current sourced into the pin (an NMOS diode to vss) |
| code0, code1, code2 | input | decade code at 1.8 V levels: code0 gives the 200 Hz code, code1 2 kHz, code2 20 kHz |
| vtune | input | f0 trim, vcm - 40 mV to vcm + 40 mV, with vcm at the centre |
| lpp, lpn | output | buffered low-pass output into the ADC's sampling capacitor |
| bpp, bpn | output | buffered band-pass output into the ADC's sampling capacitor |

The code pins are meant to be one-hot. With every code pin low the filter is unbiased, and a transconductor tail still carries tens of pA at 70 C. With two pins high their bias legs add, so code0 and code1 together give about 1.1 times the 2 kHz code's current (bias block run at tt).

The gain of each transconductor follows its own source potential. Keep the input common mode at vcm: a shift of 1 mV moves the low-pass gain by about 0.16 dB (trim bench at tt, 2 kHz code, input common mode at vcm - 2 mV and vcm + 2 mV).

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, Tcl with tcllib, GNU make, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

```
make sim     # the walk bench at tt: power-up, then each code with a tone at f0/10
make test    # exactly what CI runs: signoff run on every configuration, the pending list, the script tests
```

`make test` took WALLTIME on 8 cores in the last full run. `.ci/run` installs the Debian packages that the project calls and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, with the reason for each device size beside it |
| benches/ | ngspice decks, the shared fixture and ADC load model, and the Tcl scripts that turn sampled waveforms into figures |
| signoff/ | the locked limits, the configuration, and the pending list |
| doc/ | the design review table and the design notes |
| scripts/ | the generator of the results table above |
| tests/ | tests of the Tcl scripts, their case files, and the planted faults |
