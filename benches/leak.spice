* lulfilt bias leakage testbench

.param vdd=1.8
.include ../ip/lulfilt_bias.spice

* Drive the supply, reference and code pins
vsupply vdd 0 {vdd}
iref vdd iref dc 10n
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0

xbias iref code0 code1 code2 nb nbq pb pbuf vdd 0 lulfilt_bias

* Load nb with one transconductor tail
vdrain drain 0 0.55
vtail drain tail 0
xtail tail nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* Measure the tail's own current with its gate on vss
vfloor drain floor 0
xfloor floor 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* Mirror pb into a half-unit consumer
vhalf half drain 0
xhalf half pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* Solve with every code pin low
op
let tail = i(vtail)
let floor = i(vfloor)
let half = i(vhalf)
let high = v(vdd)
set vdd_level = $&high
set tail_off = $&tail
set floor_off = $&floor
set half_off = $&half

* Hold the operating point for 50 ms and void the run if pb's load current
* drifts by more than 1 %. A point that did not converge, or that ngspice's
* transient fallback left unsettled, moves here, because pb settles over tens of ms.
save vhalf#branch vtail#branch vfloor#branch
tran 100u 50m
meas tran half_held find i(vhalf) at=50m
let drift_off_pct = 100*abs(half_held/$half_off - 1)
print drift_off_pct
if drift_off_pct gt 1
  echo "leak: the operating point with every code low drifts by $&drift_off_pct %; run void"
  meas tran void_off find i(vhalf) at=1
  let half = void_off
end

* Solve again at the lowest code
alter vcode0 dc = $vdd_level
op
let tail = i(vtail)
let half = i(vhalf)
set tail_on = $&tail
set half_on = $&half

* Hold the lowest code's point likewise
tran 100u 50m
meas tran half_code0_held find i(vhalf) at=50m
let drift_code0_pct = 100*abs(half_code0_held/$half_on - 1)
print drift_code0_pct
if drift_code0_pct gt 1
  echo "leak: the operating point at the lowest code drifts by $&drift_code0_pct %; run void"
  meas tran void_code0 find i(vhalf) at=1
  let half_on = void_code0
end

* Report the share that the off legs put on pb, then the tail's own floor
* The row judges the bias output on pb. A tail with its gate at a few mV
* still conducts tens of pA at 70 C, which no switch can remove.
let i_pb_code0_na = 2e9 * $half_on
let i_pb_off_pa = 2e12 * $half_off
let leak_pct = 100 * $half_off / $half_on
let i_code0_na = $tail_on * 1e9
let i_off_pa = $tail_off * 1e12
let i_floor_pa = $floor_off * 1e12
let tail_off_pct = 100 * $tail_off / $tail_on
print i_pb_code0_na i_pb_off_pa leak_pct
print i_code0_na i_off_pa i_floor_pa tail_off_pct
.endc

.end
