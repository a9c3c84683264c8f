* lulfilt f0 tuning bench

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
let step = 0
let tune = 0
let tune_mv = 0
let f0 = 0
let target = 0
let fstart = 0
let fstop = 0
echo "code vtune_mv f0_hz" > tuning.txt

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

  * step vtune from vcm - 60 mV to vcm + 60 mV
  let step = 0
  foreach label m60 m40 m20 0 p20 p40 p60
    let tune_mv = 20*step - 60
    let tune = tune_mv/1000
    alterparam tune = $&tune
    reset
    ac dec 100 $&fstart $&fstop
    let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
    meas ac f0_{$name}_{$label} when bpph=0 fall=1

    * Clear f0 before reading the measure, so that a failed one leaves no row
    * behind in the table as well as voiding the run.
    let f0 = 0
    let f0 = f0_{$name}_{$label}
    if f0 gt 0
      echo "$name $&tune_mv $&f0" >> tuning.txt
    end
    let step = step + 1
  end

  let index = index + 1
end
.endc

.end
