* lulfilt code walk bench

.include fixture.spice

* power-up at the 200 Hz code, 2 kHz at 100 ms, 20 kHz at 115 ms
.param ramp_from=0
vcode0 code0drive 0 pwl(0 {vdd} 100m {vdd} 100.001m 0)
vcode1 code1drive 0 pwl(0 0 100m 0 100.001m {vdd} 115m {vdd} 115.001m 0)
vcode2 code2drive 0 pwl(0 0 115m 0 115.001m {vdd})

* 60 mVpp differential tone at f0/10 of each code, whole periods in each step
bsigp sigp 0 v={vcm} + 15m*(sin(2*pi*20*time)*(time<100m) + sin(2*pi*200*(time-100m))*(time>=100m)*(time<115m) + sin(2*pi*2000*(time-115m))*(time>=115m))
bsign sign 0 v={vcm} - 15m*(sin(2*pi*20*time)*(time<100m) + sin(2*pi*200*(time-100m))*(time>=100m)*(time<115m) + sin(2*pi*2000*(time-115m))*(time>=115m))

.control
set num_threads=1
save lpp lpn sigp sign
tran 1u 118m 0 2u uic
let out = v(lpp) - v(lpn)
let in = v(sigp) - v(sign)
set wr_singlescale
set wr_vecnames
wrdata walk.txt out in
.endc

.end
