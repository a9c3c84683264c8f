# lulfilt

lulfilt is an always-on, programmable gm-C low-pass and band-pass biquad for SKY130, built from transistors. It sits between a battery current-sense amplifier and a 10 kS/s telemetry ADC in a power-management chip. Four identical weak-inversion Kaiser transconductors form a Tow-Thomas two-integrator loop with MIM integrating capacitors. A decade bias mirror sets f0 near 200 Hz, 2 kHz or 20 kHz, and one pin (vtune) trims f0 by tens of percent through the gate voltage of each transconductor's triode degeneration device. Q is 1, set by the bias of the damping transconductor alone. The filter draws 1.65 uA from vdd at its highest code (supply bench, tt, schematic).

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

| Row | Limit | Least | Greatest | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| lp_gain_200 | -0.5 to 0.5 dB | -0.09747 (ss_cold) | 0.2807 (ff_cold) | trim | schematic | met |
| lp_gain_2k | -0.5 to 0.5 dB | -0.1484 (ss_cold) | 0.1759 (ff_cold) | trim | schematic | met |
| lp_gain_20k | -0.5 to 0.5 dB | -0.1766 (ss_cold) | 0.05049 (ff_cold) | trim | schematic | met |
| lp_gain_200_mismatch | -0.5 to 0.5 dB | -0.4649 (tt sample 6) | 0.7598 (tt sample 20) | trim, 20 seeds | schematic | missed |
| lp_gain_2k_mismatch | -0.5 to 0.5 dB | -0.3911 (tt sample 6) | 0.5567 (tt sample 20) | trim, 20 seeds | schematic | missed |
| lp_gain_20k_mismatch | -0.5 to 0.5 dB | -0.3503 (tt sample 6) | 0.3135 (tt sample 20) | trim, 20 seeds | schematic | met |
| q_200 | 0.9 to 1.1 | 0.9736 (ff_hot) | 0.9952 (ss_cold) | trim | schematic | met |
| q_2k | 0.9 to 1.1 | 0.9919 (ff_cold) | 1.008 (ss_hot) | trim | schematic | met |
| q_20k | 0.9 to 1.1 | 1.02 (ff_cold) | 1.034 (ss_hot) | trim | schematic | met |
| q_200_mismatch | 0.9 to 1.1 | 0.9433 (tt sample 20) | 1.042 (tt sample 6) | trim, 20 seeds | schematic | met |
| q_2k_mismatch | 0.9 to 1.1 | 0.9643 (tt sample 15) | 1.049 (tt sample 6) | trim, 20 seeds | schematic | met |
| q_20k_mismatch | 0.9 to 1.1 | 0.9954 (tt sample 15) | 1.065 (tt sample 6) | trim, 20 seeds | schematic | met |
| f0_lowest | at most 200 Hz | 95.12 (ss_cold) | 174.9 (ff_cold) | range | schematic | met |
| f0_highest | at least 20000 Hz | 2.19e+04 (ss_hot) | 3.486e+04 (ff_cold) | range | schematic | met |
| vg_span_up | at least 15 % | 42.35 (ff_hot) | 45.91 (ss_cold) | tune | schematic | met |
| vg_span_down | at least 15 % | 47.63 (ff_hot) | 55.54 (ss_cold) | tune | schematic | met |
| thd | at most -40 dB | -69.87 (tt) | -61.95 (ss_hot) | thd | schematic | met |
| function | -0.5 to 0.5 dB | -0.1153 (ss_cold) | 0.2068 (ff_cold) | thd | schematic | met |
| function_walk_200 | -0.5 to 0.5 dB | 0.0456 (tt) | 0.0456 (tt) | walk | schematic | met |
| function_walk_2k | -0.5 to 0.5 dB | -0.0024 (tt) | -0.0024 (tt) | walk | schematic | met |
| function_walk_20k | -0.5 to 0.5 dB | -0.0188 (tt) | -0.0188 (tt) | walk | schematic | met |
| cmfb_pm_bp_200 | at least 45 deg | 71.82 (ff_cold) | 77.87 (ss_hot) | cmfb | schematic | met |
| cmfb_pm_bp_2k | at least 45 deg | 64.92 (ff_cold) | 73.25 (ss_hot) | cmfb | schematic | met |
| cmfb_pm_bp_20k | at least 45 deg | 58.55 (ff_cold) | 66.72 (ss_hot) | cmfb | schematic | met |
| cmfb_pm_lp_200 | at least 45 deg | 84.02 (ff_cold) | 86.17 (ss_hot) | cmfb | schematic | met |
| cmfb_pm_lp_2k | at least 45 deg | 81.47 (ff_cold) | 84.63 (ss_hot) | cmfb | schematic | met |
| cmfb_pm_lp_20k | at least 45 deg | 79.01 (ff_cold) | 82.32 (ss_hot) | cmfb | schematic | met |
| startup | at most 20 ms | 6.902 (ff_hot) | 15 (ss_cold) | startup | schematic | met |
| supply_current | at most 2.5 uA | 1.653 (tt) | 1.653 (tt) | supply | schematic | met |
| switch_leakage | at most 1 % | 0.5085 (ff_hot temp=70) | 0.6883 (ss_cold temp=70) | leak | schematic | met |
| model_f0_200 | -3 to 3 % |  |  | model |  | not run |
| model_f0_2k | -3 to 3 % |  |  | model |  | not run |
| model_f0_20k | -3 to 3 % |  |  | model |  | not run |
| dynamic_range | at least 50 dB | 54.38 (ss_hot) | 58.57 (ff_cold) | dr | schematic | stretch, met |

Generated by scripts/results_table.tcl from build/signoff/lulfilt/spec/values.csv.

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

`make test` took 136 s to 172 s on 8 cores in the last three full runs, each from a clean clone with an empty HOME. `.ci/run` installs the Debian packages that the project calls and then runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit per block, with the reason for each device size beside it |
| benches/ | ngspice decks, the shared fixture and ADC load model, and the Tcl scripts that turn sampled waveforms into figures |
| signoff/ | the locked limits, the configuration, and the pending list |
| doc/ | the design review table and the design notes |
| scripts/ | the generator of the results table above |
| tests/ | tests of the Tcl scripts, their case files, and the planted faults |
