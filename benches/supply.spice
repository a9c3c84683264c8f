* lulfilt supply current bench

.include fixture.spice
.include codes.spice
.param code0=0 code1=0 code2=1

* inputs held at vcm
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}

.control
set num_threads=1

* 20 kHz code, ten ADC periods after 2 ms of settling
save vdd#branch
tran 1u 3m 0 2u
let idd = -i(vdd)
meas tran iavg avg idd from=2m to=3m
let idd_ua = 1e6*iavg
print idd_ua
.endc

.end
