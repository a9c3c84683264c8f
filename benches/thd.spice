* lulfilt distortion bench

.include fixture.spice
.include codes.spice

* 60 mVpp differential tone at 200 Hz on vcm
vsigp sigp 0 dc {vcm} ac 0.5 sin({vcm} 15m 200 0 0 0)
vsign sign 0 dc {vcm} ac -0.5 sin({vcm} 15m 200 0 0 180)

.control
set num_threads=1

* Write times at full precision, because the first steps after a clock edge
* differ only in the eleventh digit and would print as one time.
set numdgt=15
let low = -0.06
let high = 0.06
let middle = 0
let step = 0
let tune = 0
let level = 0
let recovery_us = 0

* bisect vtune to 2 kHz at the 2 kHz code
alterparam code0 = 0
alterparam code1 = 1
alterparam code2 = 0
while step lt 12
  let middle = (low + high)/2
  alterparam tune = $&middle
  reset
  ac dec 40 100 40k
  let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
  meas ac fcross when bpph=0 fall=1
  if fcross lt 2000
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let tune = (low + high)/2
alterparam tune = $&tune
reset

* Void the run when the search ended more than 0.5 % off 2 kHz, because the
* target then lies outside the vtune span.
ac dec 100 100 40k
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac ftrim when bpph=0 fall=1
let f0_error_pct = 100*(ftrim/2000 - 1)
print ftrim f0_error_pct
if abs(f0_error_pct) gt 0.5
  echo "thd: the 2 kHz code trims to $&ftrim Hz, more than 0.5 % from its target; run void"
  meas ac void find bpph at=0
  let tune = void
end

* tone with the ADC switching, four periods after 10 ms
save lpp lpn sigp sign
tran 1u 30m 0 2u
let out = v(lpp) - v(lpn)
let in = v(sigp) - v(sign)
set wr_singlescale
set wr_vecnames
wrdata tone.txt out in

* buffer recovery after the reset that ends at 20 ms
meas tran settled find v(lpp) at=20.05m
let level = 0.999*settled
meas tran back when v(lpp)=level rise=1 td=20m
let recovery_us = 1e6*(back - 20m)
let tune_mv = 1000*tune
print recovery_us tune_mv
.endc

.end
