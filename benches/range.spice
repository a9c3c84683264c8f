* lulfilt f0 range bench

.include fixture.spice
.include codes.spice

* differential test signal at vcm
vsigp sigp 0 dc {vcm} ac 0.5
vsign sign 0 dc {vcm} ac -0.5

.control
set num_threads=1

* lowest code, vtune at the bottom of its span
alterparam code0 = 1
alterparam code1 = 0
alterparam code2 = 0
alterparam tune = -0.06
reset
ac dec 100 5 20k
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac f0_low_hz when bpph=0 fall=1

* highest code, vtune at the top of its span
alterparam code0 = 0
alterparam code2 = 1
alterparam tune = 0.06
reset
ac dec 100 500 2meg
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac f0_high_hz when bpph=0 fall=1
.endc

.end
