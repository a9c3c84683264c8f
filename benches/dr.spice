* lulfilt dynamic range bench

.include fixture.spice
.include codes.spice
.param code0=0 code1=0 code2=1 amplitude=0.1

* ngspice runs no noise analysis with the KLU solver that the configuration
* selects ("Noise simulation is not (yet) supported"), so this deck takes the
* Sparse 1.3 solver back for all of its analyses.
.options sparse

* 200 Hz tone on vcm, amplitude in volts peak-to-peak, differential
vsigp sigp 0 dc {vcm} ac 0.5 sin({vcm} {amplitude/4} 200 0 0 0)
vsign sign 0 dc {vcm} ac -0.5 sin({vcm} {-amplitude/4} 200 0 0 0)

.control
set num_threads=1

* Write times at full precision, because the first steps after a clock edge
* differ only in the eleventh digit and would print as one time.
set numdgt=15

* output noise of the 20 kHz code, integrated well past every alias of the 10 kS/s ADC
noise v(lpp,lpn) vsigp dec 20 1 1meg
setplot noise2
print onoise_total > noise.txt
let noise_uv = 1e6*onoise_total
print noise_uv

* one period to settle, one to analyse, at each amplitude
set wr_singlescale
set wr_vecnames
foreach millivolts 100 200 300 400 600
  let amplitude = $millivolts/1000
  alterparam amplitude = $&amplitude
  reset
  save lpp lpn sigp sign
  tran 1u 10m 0 2u
  let out = v(lpp) - v(lpn)
  let in = v(sigp) - v(sign)
  wrdata dr_{$millivolts}.txt out in
end
.endc

.end
