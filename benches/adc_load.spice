* lulfilt ADC input model

* Set the clock timing
* The track switch starts to open at exactly adc_start + n*adc_period + adc_track,
* and the pins are sampled at that instant. Override a value after the .include,
* because ngspice keeps the last definition of a .param.
.param adc_start=0 adc_period=100u adc_track=50u adc_nonoverlap=1u adc_edge=20n
.param adc_clock_ohm=1k

* Select Gear integration
* Trapezoidal steps ring on the stiff node between the pin and the switch, and put
* up to 0.4 mV of false error on the samples.
.options method=gear

* Drive the clock phases
* The high level is the bench's vdd parameter.
.subckt adc_clock track trackb reset vss
vtrack trackdrive vss pulse(0 {vdd} {adc_start} {adc_edge} {adc_edge} {adc_track-adc_edge} {adc_period})
vtrackb trackbdrive vss pulse({vdd} 0 {adc_start} {adc_edge} {adc_edge} {adc_track-adc_edge} {adc_period})
vreset resetdrive vss pulse(0 {vdd} {adc_start+adc_track+adc_nonoverlap} {adc_edge} {adc_edge}
+ {adc_period-adc_track-2*adc_nonoverlap-2*adc_edge} {adc_period})
rtrack trackdrive track {adc_clock_ohm}
rtrackb trackbdrive trackb {adc_clock_ohm}
rreset resetdrive reset {adc_clock_ohm}
.ends adc_clock

* Sample one pin
.subckt adc_load pin track trackb reset vdd vss
xpassn pin track hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 2 pF in tens of ns, so the buffer's 100 nA and not the switch sets the recovery
xpassp pin trackb hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet width, to carry the pin above 0.85 V where the nfet stops
xsamplea hold vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.00 pF at tt, half of the 2 pF, within the 30 um side of the kit's MIM generator
xsampleb hold vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.00 pF at tt, half of the 2 pF, within the 30 um side of the kit's MIM generator
xreset hold reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 2 pF in nanoseconds, and minimum size keeps its charge injection small
.ends adc_load
