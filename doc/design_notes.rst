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

Bias
----

Model bin at the 0.42 um width edge
   A 4.2 um leg of ten fingers stopped ngspice with "could not find a valid modelname", because its finger width rounds below the bin edge of nfet_01v8_lvt. The leg unit is now a 0.45 um finger.

Off-leg leakage through the leg's own channel
   With only a switch at each leg's source, the off leg's source floated up and its channel fed the source junction and the switch. pb drew 10.2 pA with every code low at ff, 70 C, about 1.0 % of the 200 Hz code. A small PMOS now pulls each off leg's source to vdd, which leaves only the drain junctions on pb (0.51 to 0.69 % at 70 C over the process corners).

pbuf 16 % high
   The NMOS copy of the reference that feeds pbuf sits at about 1 V of drain voltage against the reference diode's 0.36 V, and carried 11.6 nA. The pbuf diode was widened to 7.4 um, which gives 100.6 nA per buffer source at tt.

Leakage read through a transconductor tail
   The first leak bench read the nb line through a 48/10 tail. At 70 C such an nfet_01v8_lvt conducts 25 to 72 pA with its gate near vss, which no switch can remove, and the figure read 3.6 to 6.8 %. The bench now reads the bias output on pb, which is what the off legs load, and it still prints the tail's own floor current (tail_off_pct). Note that a filter with every code low still draws tens of pA per tail at 70 C.

Buffer and ADC load
-------------------

Follower headroom at ss, 0 C, 1.62 V
   A W = 2 um, L = 1 um follower needed 0.99 V of source-gate voltage at ss and 0 C, which left the current source 79 mV. The follower is now W = 8 um, L = 0.5 um (0.88 V at ss and 0 C), and the source keeps 0.19 V. The cost is 0.12 dB of buffer loss at that corner, which is systematic.

False error at the sample instant
   Trapezoidal integration rang on the stiff node between the pin and the ADC switch, which put a 0.4 mV step-to-step swing on the end-of-track samples at ff and 70 C. The ADC load file selects Gear integration.
