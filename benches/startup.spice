* lulfilt start-up bench

.include fixture.spice
.include codes.spice
.param code0=1 code1=0 code2=0

* supply ramp from zero in 10 us
.param ramp_from=0

* inputs held at vcm
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}

.control
set num_threads=1

* 200 Hz code from a dead start
save xdut.bp_p xdut.bp_n xdut.lp_p xdut.lp_n inp inn
tran 2u 40m 0 20u uic

* largest distance of the four node sides from the input's common mode
let incm = (v(inp) + v(inn))/2
let bpp = abs(v(xdut.bp_p) - incm)
let bpn = abs(v(xdut.bp_n) - incm)
let lpp = abs(v(xdut.lp_p) - incm)
let lpn = abs(v(xdut.lp_n) - incm)
let bpworst = (bpp + bpn + abs(bpp - bpn))/2
let lpworst = (lpp + lpn + abs(lpp - lpn))/2
let worst = (bpworst + lpworst + abs(bpworst - lpworst))/2

* last time it crosses the 10 mV band
meas tran last when worst=10m cross=last
meas tran final find worst at=40m
let settle_ms = 1000*last

* report the whole run when the nodes end outside the band, since the last crossing then leaves it
if final ge 10m
  echo "startup: a node is still outside the 10 mV band at 40 ms"
  let settle_ms = 40
end
print settle_ms final
.endc

.end
