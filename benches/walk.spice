* lulfilt code walk bench

.include fixture.spice

* power-up at the 200 Hz code, 2 kHz at 65 ms, 20 kHz at 80 ms
.param ramp_from=0
vcode0 code0drive 0 pwl(0 {vdd} 65m {vdd} 65.001m 0)
vcode1 code1drive 0 pwl(0 0 65m 0 65.001m {vdd} 80m {vdd} 80.001m 0)
vcode2 code2drive 0 pwl(0 0 80m 0 80.001m {vdd})

* 60 mVpp differential tone at f0/10 of each code, whole periods in each step
bsigp sigp 0 v={vcm} + 15m*(sin(2*pi*20*time)*(time<65m) + sin(2*pi*200*(time-65m))*(time>=65m)*(time<80m) + sin(2*pi*2000*(time-80m))*(time>=80m))
bsign sign 0 v={vcm} - 15m*(sin(2*pi*20*time)*(time<65m) + sin(2*pi*200*(time-65m))*(time>=65m)*(time<80m) + sin(2*pi*2000*(time-80m))*(time>=80m))

.control
set num_threads=1

* Write times at full precision, because the first steps after a clock edge
* differ only in the eleventh digit and would print as one time.
set numdgt=15
save lpp lpn sigp sign
tran 1u 83m 0 2u uic
let out = v(lpp) - v(lpn)
let in = v(sigp) - v(sign)
set wr_singlescale
set wr_vecnames
wrdata walk.txt out in
.endc

.end
