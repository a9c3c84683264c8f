* lulfilt macro bench

.include fixture.spice
.include codes.spice

* differential test signal at vcm
vsigp sigp 0 dc {vcm} ac 0.5
vsign sign 0 dc {vcm} ac -0.5

.control
set num_threads=1
let low = -0.06
let high = 0.06
let middle = 0
let step = 0
let tune = 0

* 2 kHz code
alterparam code0 = 0
alterparam code1 = 1
alterparam code2 = 0

* bisect vtune until the band-pass phase crosses zero at 2 kHz
while step lt 12
  let middle = (low + high)/2
  alterparam tune = $&middle
  reset
  ac dec 40 66.7 60k
  let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
  meas ac fcross when bpph=0 fall=1
  if fcross lt 2000
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

* LP gain a decade and more below f0 at the trimmed setting
let tune = (low + high)/2
alterparam tune = $&tune
reset
ac dec 100 66.7 60k
let lpdb = db(v(lpp,lpn)/v(sigp,sign))
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac gain find lpdb at=100
meas ac fzero when bpph=0 fall=1
let tune_mv = 1000*tune
let f0_error_pct = 100*(fzero/2000 - 1)
echo "vtune_2k_mv = $&tune_mv"
echo "f0_error_2k_pct = $&f0_error_pct"

* Void the run when the search ended off target, because gain would then be
* judged at a rail of vtune.
if abs(f0_error_pct) gt 0.5
  echo "macro: the 2 kHz code trims to $&fzero Hz, more than 0.5 % from its target; run void"
  meas ac void_2k find lpdb at=0
  let gain = void_2k
end
echo "f0_2k_hz = $&fzero"
echo "gain_2k_db = $&gain"
.endc

.end
