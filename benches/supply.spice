* lulfilt supply current bench

.include fixture_tuned.spice
.include codes.spice
.param code0=0 code1=0 code2=1

* inputs held at vcm
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}

.control
set num_threads=1

* Keep the transient's own truncation tolerance, which ngspice otherwise cuts
* to 1 for the XSPICE devices of the controller, slowing the run threefold
set xtrtol=7

* Compile the controller into the run's folder
shell iverilog -g2012 -o lulfilt_tune_cosim $ROOT/rtl/lulfilt_tune.sv $ROOT/rtl/lulfilt_tune_cosim.sv

* 20 kHz code with the loop acquiring, ten ADC periods after 2 ms of settling.
* The controller's own logic runs in Icarus, so its current is not in this
* figure; its drivers' is.
save vdd#branch
tran 1u 3m 0 2u
let idd = -i(vdd)
meas tran iavg avg idd from=2m to=3m
let idd_ua = 1e6*iavg
print idd_ua
.endc

.end
