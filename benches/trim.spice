* lulfilt trim bench

.include fixture.spice
.include codes.spice

* differential test signal at vcm
vsigp sigp 0 dc {vcm} ac 0.5
vsign sign 0 dc {vcm} ac -0.5

.control
set num_threads=1
let targets = vector(3)
let targets[0] = 200
let targets[1] = 2000
let targets[2] = 20000
let index = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let tune = 0
let tune_mv = 0
let q = 0
let edge = 0
let offset = 0
let target = 0
let fstart = 0
let fstop = 0
let fpass = 0

foreach name 200 2k 20k

  * select the code
  let one0 = index eq 0
  let one1 = index eq 1
  let one2 = index eq 2
  alterparam code0 = $&one0
  alterparam code1 = $&one1
  alterparam code2 = $&one2
  let target = targets[index]
  let fstart = target/30
  let fstop = target*30

  * bisect vtune until the band-pass phase crosses zero at the target
  let low = -0.06
  let high = 0.06
  let step = 0
  while step lt 12
    let middle = (low + high)/2
    alterparam tune = $&middle
    reset
    ac dec 40 $&fstart $&fstop
    let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
    meas ac fcross when bpph=0 fall=1
    if fcross lt target
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end

  * measure at the trimmed setting
  let tune = (low + high)/2
  alterparam tune = $&tune
  reset
  ac dec 100 $&fstart $&fstop
  let lpdb = db(v(lpp,lpn)/v(sigp,sign))
  let bpdb = db(v(bpp,bpn)/v(sigp,sign))
  let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
  let fpass = target/20
  meas ac gain_{$name} find lpdb at=$&fpass
  meas ac fzero_{$name} when bpph=0 fall=1
  meas ac peak_{$name} max bpdb
  let edge = peak_{$name} - 3.0103
  meas ac flow_{$name} when bpdb=edge rise=1
  meas ac fhigh_{$name} when bpdb=edge fall=1
  wrdata response_{$name}.txt lpdb bpdb bpph
  let fzero = fzero_{$name}
  let q = fzero/(fhigh_{$name} - flow_{$name})
  let gain = gain_{$name}
  let tune_mv = 1000*tune
  let f0_error_pct = 100*(fzero/target - 1)
  echo "f0_{$name}_hz = $&fzero"
  echo "vtune_{$name}_mv = $&tune_mv"
  echo "f0_error_{$name}_pct = $&f0_error_pct"

  * Void the run when the search ended off target, because the target f0 then
  * lies outside the vtune span and gain and Q would be judged at a rail.
  if abs(f0_error_pct) gt 0.5
    echo "trim: the {$name} code trims to $&fzero Hz, more than 0.5 % from its target; run void"
    meas ac void_{$name} find lpdb at=0
    let gain = void_{$name}
  end
  echo "gain_{$name}_db = $&gain"
  set centred = $&gain
  echo "q_{$name} = $&q"

  * LP node common mode less the input common mode
  op
  let offset = 1000*((v(xdut.lp_p) + v(xdut.lp_n))/2 - (v(inp) + v(inn))/2)
  echo "lp_cm_offset_{$name}_mv = $&offset"

  * Move the input's common mode 5 mV each way with vtune held, as a driver's
  * offset would, and report the LP gain's change from the centred figure.
  alterparam incm = 0.005
  reset
  ac lin 1 $&fpass $&fpass
  let shifted = db(v(lpp,lpn)/v(sigp,sign)) - $centred
  set incm_up = $&shifted
  alterparam incm = -0.005
  reset
  ac lin 1 $&fpass $&fpass
  let shifted = db(v(lpp,lpn)/v(sigp,sign)) - $centred
  set incm_down = $&shifted
  alterparam incm = 0
  echo "gain_incm_up_{$name}_db = $incm_up"
  echo "gain_incm_down_{$name}_db = $incm_down"

  let index = index + 1
end
.endc

.end
