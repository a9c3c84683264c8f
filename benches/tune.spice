* lulfilt vtune span bench

.include fixture.spice
.include codes.spice

* differential test signal at vcm
vsigp sigp 0 dc {vcm} ac 0.5
vsign sign 0 dc {vcm} ac -0.5

.control
set num_threads=1
let span_up_pct = 0
let span_down_pct = 0
let centre = 0
let up = 0
let down = 0

* 2 kHz code at the centre and both ends of vtune
alterparam code0 = 0
alterparam code1 = 1
alterparam code2 = 0
alterparam tune = 0
reset
ac dec 100 50 100k
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac fcentre when bpph=0 fall=1
let centre = fcentre

alterparam tune = 0.06
reset
ac dec 100 50 100k
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac fup when bpph=0 fall=1
let up = fup

alterparam tune = -0.06
reset
ac dec 100 50 100k
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac fdown when bpph=0 fall=1
let down = fdown

* changes from the centre
let span_up_pct = 100*(up/centre - 1)
let span_down_pct = 100*(1 - down/centre)
print span_up_pct span_down_pct
.endc

.end
