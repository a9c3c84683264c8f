* lulfilt reference integrator leakage bench

.param vdd=1.8 vcm=0.55 code0=1 code1=0 code2=0
.param across=0.15

* supply, reference and code pins
vdd vdd 0 {vdd}
iref 0 iref 10n
vcode0 code0drive 0 {code0*vdd}
vcode1 code1drive 0 {code1*vdd}
vcode2 code2drive 0 {code2*vdd}
rcode0 code0drive code0 1k
rcode1 code1drive code1 1k
rcode2 code2drive code2 1k

* bias lines as in the filter, vtune at vcm
xbias iref code0 code1 code2 nb nbq pb pbuf vdd 0 lulfilt_bias
rtune vcm vtune 10k
xvg vtune vg nb pb vdd 0 lulfilt_vgbias

* input pair at vcm through 10 kOhm, and the loop's own average
vcm vcm 0 {vcm}
rinp vcm inp 10k
rinn vcm inn 10k
xavg inp inn icm 0 lulfilt_average

* ladder
xladder icm stepp1 stepn1 stepp2 stepn2 thp1 thn1 thp2 thn2 pbuf vdd 0 lulfilt_ladder
* start the string near its taps and the servo near its rest
.nodeset v(thp1)=0.637 v(thp2)=0.636 v(stepp1)=0.557 v(stepp2)=0.553 v(xladder.mid)=0.55
.nodeset v(stepn2)=0.547 v(stepn1)=0.543 v(thn2)=0.464 v(thn1)=0.463 v(xladder.ng)=0.45

* phases through 1 kOhm, integrating to start with
vhigh high 0 {vdd}
vlow low 0 0
vhold holddrive 0 0
vholdb holdbdrive 0 {vdd}
vchop chopdrive 0 0
vchopb chopbdrive 0 {vdd}
rhold holddrive hold 1k
rholdb holdbdrive holdb 1k
rchop chopdrive chop 1k
rchopb chopbdrive chopb 1k
rrst low rst 1k
rrstb high rstb 1k
rhalf low half 1k
rhalfb high halfb 1k

* copy with its pair held at icm +/- across/2, for the switches' own currents
vforcep outp icm {across/2}
vforcen outn icm {-across/2}
xforced stepp1 stepn1 stepp2 stepn2 icm outp outn nb vg rst rstb hold holdb chop chopb half halfb vdd 0 lulfilt_refint

* copy left to hold its pair from across, for the drift
xheld stepp1 stepn1 stepp2 stepn2 icm heldp heldn nb vg rst rstb hold2 hold2b high low half halfb vdd 0 lulfilt_refint
rhold2 high hold2 1k
rhold2b low hold2b 1k
.ic v(heldp)={vcm+across/2} v(heldn)={vcm-across/2}

.control
set num_threads=1
let this = 0
let worst = 0
let high = 0

* off currents of the switches that are open in each state
foreach state 0 1 2
  if $state eq 0
    set label = straight
    set open = ( xocp2 xocn2 xpark xreset )
  end
  if $state eq 1
    alter vchop dc = $&high
    alter vchopb dc = 0
    set label = crossed
    set open = ( xocp1 xocn1 xpark xreset )
  end
  if $state eq 2
    alter vhold dc = $&high
    alter vholdb dc = 0
    set label = hold
    set open = ( xocp1 xocn1 xohp xohn xreset )
  end
  op
  let high = v(vdd)
  foreach switch $open
    let channel = 1e12*@m.xforced.{$switch}.msky130_fd_pr__nfet_01v8[id]
    let junction = 1e12*(@m.xforced.{$switch}.msky130_fd_pr__nfet_01v8[ibd] + @m.xforced.{$switch}.msky130_fd_pr__nfet_01v8[ibs])
    let this = abs(channel) + abs(junction)
    if this gt worst
      let worst = this
    end
    echo "{$switch}_{$label}_channel_pa = $&channel"
    echo "{$switch}_{$label}_junction_pa = $&junction"
  end
end
let switch_leak_worst_pa = worst
print switch_leak_worst_pa

* held pair from across, over one hold and over 10 ms
save heldp heldn
tran 1u 10.1m
let held = v(heldp) - v(heldn)
meas tran held_start find held at=1u
meas tran held_hold find held at=101u
meas tran held_end find held at=10.001m
let held_start_mv = 1000*held_start
let held_drift_hold_uv = 1e6*(held_hold - held_start)
let held_drift_10ms_uv = 1e6*(held_end - held_start)
let held_leak_pa = 1e12*8.23e-12*(held_end - held_start)/10m/2
print held_start_mv held_drift_hold_uv held_drift_10ms_uv held_leak_pa
.endc

.end
