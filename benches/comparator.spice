* lulfilt window comparator testbench

.include ../ip/lulfilt_bias.spice
.include ../ip/lulfilt_average.spice
.include ../ip/lulfilt_comparator.spice

.param vdd=1.8 vcm=0.55 kdv=0.15 w=0.0035 cmoff=0.002

* Drive a phase line as the controller's inverter pair does
.subckt phase_drive in out outb vdd vss
xp1 outb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 outb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwout out vss 100f
cwoutb outb vss 100f
.ends phase_drive

* supply and buffer bias
vdd vdd 0 {vdd}
iref 0 iref 10n
vcode code 0 {vdd}
rcode0 0 code0 1k
rcode1 code code1 1k
rcode2 0 code2 1k
xbias iref code0 code1 code2 nb nbq pb pbuf vdd 0 lulfilt_bias

* loop common mode from the input pair
vsig sig 0 {vcm}
rsigp sig inpin 10k
rsign sig innin 10k
xavg inpin innin icm 0 lulfilt_average

* Thresholds about icm, each pair through 1 MOhm as the ladder's taps
bthp1 thp1drive 0 v=v(icm)+kdv*(1+w)/2
bthn1 thn1drive 0 v=v(icm)-kdv*(1+w)/2
bthp2 thp2drive 0 v=v(icm)+kdv*(1-w)/2
bthn2 thn2drive 0 v=v(icm)-kdv*(1-w)/2
rthp1 thp1drive thp1 1meg
rthn1 thn1drive thn1 1meg
rthp2 thp2drive thp2 1meg
rthn2 thn2drive thn2 1meg

* Integrator's capacitor pair with its common mode cmoff above icm. The pair
* is driven through 1 MOhm and a switch while compare is low and floats while
* compare is high, as behind the integrator's output chopper.
* vdiff sets the differential input, and vstep adds a step between two
* decisions.
vdiff diff 0 0.15
vstep step 0 pwl(0 0 1 0)
binp inpdrive 0 v=v(icm)+cmoff+(v(diff)+v(step))/2
binn inndrive 0 v=v(icm)+cmoff-(v(diff)+v(step))/2
rinp inpdrive inpheld 1meg
rinn inndrive innheld 1meg
xholdp inpheld compareb inpnode 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdn innheld compareb innnode 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cintp inpnode 0 8p
cintn innnode 0 8p
vleakp inpnode inp 0
vleakn innnode inn 0

* controller phases at the 20 kHz code: compare for one period in four,
* strobe from the falling edge inside it
vcompare comparesrc 0 pulse(0 {vdd} 20u 20n 20n 100u 400u)
vstrobe strobesrc 0 pulse(0 {vdd} 70u 20n 20n 50u 400u)
rcompare comparesrc comparein 1k
rstrobe strobesrc strobein 1k
xdcompare comparein compare compareb vdd 0 phase_drive
xdstrobe strobein strobe strobeb vdd 0 phase_drive

* both comparators on one pair, on a supply of their own
vddcomp vddcomp 0 {vdd}
xhi inp inn thp1 thn1 cmp_hi compare compareb strobe strobeb pbuf vddcomp 0 lulfilt_comparator
xlo inp inn thp2 thn2 cmp_lo compare compareb strobe strobeb pbuf vddcomp 0 lulfilt_comparator
cloadhi cmp_hi 0 20f
cloadlo cmp_lo 0 20f

* The operating point needs more Newton steps than the default at ff, 0 C.
.options itl1=500

* Start each decision latch low. Its balanced state is also a DC solution,
* which would draw microamps until the first strobe.
.nodeset v(xhi.q)=0 v(xhi.qb)={vdd} v(xlo.q)=0 v(xlo.qb)={vdd}

.control
set num_threads=1

* A decision rests on tenths of a mV over a 0.5 V common mode, which the
* default tolerance of 1 mV-class integration error would swamp.
option reltol=1e-5
op
setplot const
let vhalf = 0.5*op1.vdd
let vdd_level = op1.vdd
let pbuf_v = op1.pbuf
let vth_hi = 0.15*(1+0.0035)
let vth_lo = 0.15*(1-0.0035)
let which = 0
let low = 0
let high = 0
let mid = 0
let step_count = 0
let decided = 0
let flip_hi = 0
let flip_lo = 0
let decision_hi_below = 0
let decision_hi_above = 0
let decision_lo_below = 0
let decision_lo_above = 0
let resolve_us = 0
let shift_uv = 0
let supply_na = 0
let early_hi_below = 0
let early_hi_above = 0
save cmp_hi cmp_lo strobe inp inn vddcomp#branch

* Find each comparator's flip point by bisection, one decision a step
while const.which < 2
  let const.low = const.vth_lo - 0.002
  if const.which = 0
    let const.low = const.vth_hi - 0.002
  end
  let const.high = const.low + 0.004
  let const.step_count = 0
  while const.step_count < 11
    let const.mid = 0.5*(const.low + const.high)
    alter vdiff dc = const.mid
    tran 50n 121u
    meas tran decided_lo find v(cmp_lo) at=119u
    meas tran decided_hi find v(cmp_hi) at=119u
    let const.decided = decided_lo
    if const.which = 0
      let const.decided = decided_hi
    end
    destroy
    if const.decided gt const.vhalf
      let const.high = const.mid
    else
      let const.low = const.mid
    end
    let const.step_count = const.step_count + 1
  end
  if const.which = 0
    let const.flip_hi = 0.5*(const.low + const.high)
  else
    let const.flip_lo = 0.5*(const.low + const.high)
  end
  let const.which = const.which + 1
end

* Decide 0.2 mV below and 0.2 mV above each threshold, one decision a run
alter vdiff dc = const.vth_hi - 0.0002
tran 50n 121u
meas tran hi_below find v(cmp_hi) at=119u
let const.decision_hi_below = hi_below gt const.vhalf
destroy
alter vdiff dc = const.vth_hi + 0.0002
tran 50n 121u
meas tran hi_above find v(cmp_hi) at=119u
let const.decision_hi_above = hi_above gt const.vhalf
let held = v(inp) - v(inn)
meas tran held_before find held at=19u
meas tran held_after find held at=69u
let const.shift_uv = 1e6*(held_after - held_before)
destroy
alter vdiff dc = const.vth_lo - 0.0002
tran 50n 121u
meas tran lo_below find v(cmp_lo) at=119u
let const.decision_lo_below = lo_below gt const.vhalf
destroy
alter vdiff dc = const.vth_lo + 0.0002
tran 50n 121u
meas tran lo_above find v(cmp_lo) at=119u
let const.decision_lo_above = lo_above gt const.vhalf
destroy

* Resolve time with 0.2 mV beyond the upper comparator's own flip point,
* after a decision 5 mV below it
alter vdiff dc = const.flip_hi - 0.005
alter vstep pwl = [ 0 0 200u 0 201u 0.0052 ]
tran 50n 521u
meas tran strobe_rise when v(strobe)=0.9 rise=2
meas tran out_rise when v(cmp_hi)=0.9 rise=1 from=400u
let const.resolve_us = 1e6*(out_rise - strobe_rise)
let comp_current = -i(vddcomp)
meas tran comp_average avg comp_current from=20u to=420u
let const.supply_na = 1e9*comp_average
destroy
alter vstep pwl = [ 0 0 1 0 ]

* Strobe 30 us after compare, as with a clock high for 30 % of its period
setplot const
alter @vstrobe[pulse] = [ 0 $&vdd_level 50u 20n 20n 70u 400u ]
alter vdiff dc = const.vth_hi - 0.0002
tran 50n 121u
meas tran early_below find v(cmp_hi) at=119u
let const.early_hi_below = early_below gt const.vhalf
destroy
alter vdiff dc = const.vth_hi + 0.0002
tran 50n 121u
meas tran early_above find v(cmp_hi) at=119u
let const.early_hi_above = early_above gt const.vhalf
destroy

setplot const
let offset_hi_mv = 1000*(flip_hi - vth_hi)
let offset_lo_mv = 1000*(flip_lo - vth_lo)
let window_error_mv = offset_hi_mv - offset_lo_mv
print offset_hi_mv offset_lo_mv window_error_mv
print decision_hi_below decision_hi_above decision_lo_below decision_lo_above resolve_us
print early_hi_below early_hi_above shift_uv supply_na pbuf_v

* Leakage from each integrating node with 150 mV across its switch, at 70 C
alter vdiff dc = 0.45
option temp=70
delete all
save vleakp#branch vleakn#branch
op
let leak_inp_pa = 0.5e12*i(vleakp)
let leak_inn_pa = 0.5e12*i(vleakn)
print leak_inp_pa leak_inn_pa
.endc

.end
