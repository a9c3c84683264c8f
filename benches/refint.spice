* lulfilt reference integrator bench

.param vdd=1.8 vcm=0.55 code0=0 code1=1 code2=0
.param clock=100u edge=20n
.param periods=10 halfstep=0 chopping=1 comparing=1 lift=0

* vtune less vcm that trims the filter's f0 onto each code's target, and the
* filter's node capacitance as the square root of C_BP C_LP (trim and model
* benches, tt, drawn macro); pass a corner's own with --at
.param tune200=7.69m tune2k=-6.665m tune20k=0.483m
.param cfilter200=8.1008p cfilter2k=8.2606p cfilter20k=8.3274p

* supply, reference and code pins
vdd vdd 0 {vdd}
vrefint vdd vddrefint 0
iref 0 iref 10n
vcfilter cfiltersource 0 {1e12*(code0*cfilter200 + code1*cfilter2k + code2*cfilter20k)}
vcode0 code0drive 0 {code0*vdd}
vcode1 code1drive 0 {code1*vdd}
vcode2 code2drive 0 {code2*vdd}
rcode0 code0drive code0 1k
rcode1 code1drive code1 1k
rcode2 code2drive code2 1k

* bias lines as in the filter
xbias iref code0 code1 code2 nb nbq pb pbuf vdd 0 lulfilt_bias
vtune tunedrive 0 {vcm + code0*tune200 + code1*tune2k + code2*tune20k}
rtune tunedrive vtune 10k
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

* Pass the steps through sources, which null the step for the capacitance run
* and lift its common mode for the centre slope
vstepp1 stepp1 inp1 {-lift}
vstepn1 stepn1 inn1 {-lift}
vstepp2 stepp2 inp2 0
vstepn2 stepn2 inn2 0

* controller phases through 1 kOhm, one decision every periods + 2 clocks
* Reset is high for the first clock, so integration starts at r0 = clock.
vrst rstdrive 0 dc {vdd} pulse({vdd} 0 {clock} {edge} {edge} {(periods+1)*clock-edge} {(periods+2)*clock})
vrstb rstbdrive 0 dc 0 pulse(0 {vdd} {clock} {edge} {edge} {(periods+1)*clock-edge} {(periods+2)*clock})
vhold holddrive 0 dc 0 pulse(0 {vdd} {(periods+1)*clock} {edge} {edge} {clock-edge} {(periods+2)*clock})
vholdb holdbdrive 0 dc {vdd} pulse({vdd} 0 {(periods+1)*clock} {edge} {edge} {clock-edge} {(periods+2)*clock})
vchop chopdrive 0 dc 0 pulse(0 {chopping*vdd} {(periods/2+1)*clock} {edge} {edge} {(periods/2+1)*clock-edge} {(periods+2)*clock})
vchopb chopbdrive 0 dc {vdd} pulse({vdd} {vdd-chopping*vdd} {(periods/2+1)*clock} {edge} {edge} {(periods/2+1)*clock-edge} {(periods+2)*clock})
vhalf halfdrive 0 {halfstep*vdd}
vhalfb halfbdrive 0 {vdd-halfstep*vdd}
rrst rstdrive rst 1k
rrstb rstbdrive rstb 1k
rhold holddrive hold 1k
rholdb holdbdrive holdb 1k
rchop chopdrive chop 1k
rchopb chopbdrive chopb 1k
rhalf halfdrive half 1k
rhalfb halfbdrive halfb 1k

* reference integrator
xrefint inp1 inn1 inp2 inn2 icm outp outn nb vg rst rstb hold holdb chop chopb half halfb vddrefint 0 lulfilt_refint

* node-capacitance probes
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* one filter integrator on the same bias lines, its inputs at icm, for the
* copy's Gm against the filter's transconductor under mismatch
vfilterp filterinp icm dc 0 ac 0
vfiltern filterinn icm dc 0 ac 0
xfilter filterinp filterinn filteroutp filteroutn filteroutp filteroutn icm icm vg nb vdd 0 lulfilt_integrator
ifilterp 0 filteroutp dc 0 ac 0
ifiltern 0 filteroutn dc 0 ac 0

* comparator inputs, 0.1 pF a side each, on the thresholds until compare rises
* The threshold side breaks 100 ns before the integrator side makes, and the
* other way round, and every switch is a transmission gate, because a switch
* kick on a megaohm tap moves the whole string's common mode.
vcompare comparedrive 0 dc 0 pulse(0 {comparing*vdd} {(periods+1)*clock+100n} {edge} {edge} {clock-edge-100n} {(periods+2)*clock})
vcompareb comparebdrive 0 dc {vdd} pulse({vdd} {vdd-comparing*vdd} {(periods+1)*clock+100n} {edge} {edge} {clock-edge-100n} {(periods+2)*clock})
vzero zerodrive 0 dc {vdd} pulse({vdd} {vdd-comparing*vdd} {(periods+1)*clock} {edge} {edge} {clock-edge+100n} {(periods+2)*clock})
vzerob zerobdrive 0 dc 0 pulse(0 {comparing*vdd} {(periods+1)*clock} {edge} {edge} {clock-edge+100n} {(periods+2)*clock})
rcompare comparedrive compare 1k
rcompareb comparebdrive compareb 1k
rzero zerodrive zero 1k
rzerob zerobdrive zerob 1k
.subckt comparator_input pin tap c compare compareb zero zerob vdd vss
xsn pin compare c vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp pin compareb c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xzn tap zero c vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzp tap zerob c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc c vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
.ends comparator_input
xin1p outp thp1 c1p compare compareb zero zerob vdd 0 comparator_input
xin1n outn thn1 c1n compare compareb zero zerob vdd 0 comparator_input
xin2p outp thp2 c2p compare compareb zero zerob vdd 0 comparator_input
xin2n outn thn2 c2n compare compareb zero zerob vdd 0 comparator_input

.control
set num_threads=1
let targets = vector(3)
let targets[0] = 200
let targets[1] = 2000
let targets[2] = 20000
let counts = vector(3)
let counts[0] = 100
let counts[1] = 10
let counts[2] = 2
let index = 0
let ksum = 0
let csum = 0
let period = 100u
let high = 0
let least = 0
let cfilter = 0
let decision = 0
let stop = 0
let maxstep = 0
let start = 0
let finish = 0
let strobe = 0
let before = 0
let shifted = 0
let k_low_code = 0
let admittance = 0
let k_now = 0
let target = 0
let gm = 0
let gm_filter = 0
save outp outn stepp1 stepn1 stepp2 stepn2 icm inp inn vrefint#branch xrefint.op xrefint.on xrefint.sa xrefint.sb

foreach name 200 2k 20k

  * select the code and its trimmed vtune
  let one0 = index eq 0
  let one1 = index eq 1
  let one2 = index eq 2
  alterparam code0 = $&one0
  alterparam code1 = $&one1
  alterparam code2 = $&one2
  let count = counts[index]
  alterparam periods = $&count
  alterparam halfstep = $&one2
  alterparam chopping = 1
  reset

  * two decisions; the second is judged
  let decision = (count + 2)*period
  let stop = period + 2*decision
  let maxstep = period/20
  tran 0.1u $&stop 0 $&maxstep
  let high = v(vdd)[0]
  set vdd_level = $&high
  let start = period + decision
  let finish = start + count*period
  let strobe = finish + period/2
  let before = finish - 0.1u
  let vout = v(outp) - v(outn)
  let step = v(stepp1) - v(stepn1)
  let halfstep = v(stepp2) - v(stepn2)
  meas tran vout_end find vout at=$&before
  meas tran vout_strobe find vout at=$&strobe
  meas tran dv find step at=$&start
  meas tran dv_half find halfstep at=$&start

  * Void the run on a false operating point of the ladder
  if abs(dv - 12m) gt 6m
    echo "refint: dV of $&dv V is no ladder's; run void"
    meas tran void find v(icm) at=1
  end
  let applied = dv*(1 - one2) + dv_half*one2
  let k_{$name} = vout_end/dv
  let ideal = 2*pi*targets[index]*count*period*applied
  let loss_{$name}_pct = 100*(1 - vout_end/ideal)
  let vout_{$name}_mv = 1000*vout_end
  let share_{$name}_uv = 1e6*(vout_strobe - vout_end)
  let dv_{$name}_mv = 1000*dv
  print vout_{$name}_mv dv_{$name}_mv k_{$name} loss_{$name}_pct share_{$name}_uv
  let ksum = ksum + k_{$name}
  let k_now = k_{$name}
  if index eq 0
    let k_low_code = k_{$name}
  end

  * followers' drain-source voltage at the end of T
  let vdsa = v(xrefint.on) - v(xrefint.sa)
  let vdsb = v(xrefint.op) - v(xrefint.sb)
  meas tran vdsa_end find vdsa at=$&before
  meas tran vdsb_end find vdsb at=$&before
  let least = vdsa_end
  if vdsb_end lt least
    let least = vdsb_end
  end
  let follower_vds_{$name}_mv = 1000*least
  print follower_vds_{$name}_mv

  * supply of the copy over the judged decision
  let idd = i(vrefint)
  let ending = start + decision - period
  meas tran iavg avg idd from=$&start to=$&ending
  let refint_supply_{$name}_ua = 1e6*iavg
  print refint_supply_{$name}_ua

  * node capacitance with the step nulled, integrating
  op
  let cfilter = v(cfiltersource)
  let half_dv = (v(stepp1) - v(stepn1))/2
  let quarter_dv = (v(stepp2) - v(stepn2))/2
  let icm_offset_{$name}_uv = 1e6*(v(icm) - (v(inp) + v(inn))/2)
  print icm_offset_{$name}_uv
  let null1 = half_dv
  let null2 = quarter_dv
  alter vstepp1 dc = $&null1
  alter vstepn1 dc = -$&null1
  alter vstepp2 dc = $&null2
  alter vstepn2 dc = -$&null2
  alter vrst dc = 0
  alter vrstb dc = $vdd_level
  alter iprobep ac = 0.5
  alter iproben ac = -0.5
  ac lin 1 300k 300k
  let cnode_{$name}_pf = 1e12*imag(1/(v(outp) - v(outn)))/(2*pi*300k)
  let cnode_residue_{$name}_pct = 100*(cnode_{$name}_pf/cfilter - 1)
  print cnode_{$name}_pf cnode_residue_{$name}_pct
  let csum = csum + cnode_{$name}_pf

  * copy's own Gm, gain and f0 at the code's target frequency
  let target = targets[index]
  ac lin 1 $&target $&target
  let admittance = 1/(v(outp) - v(outn))
  alter iprobep ac = 0
  alter iproben ac = 0
  alter vstepp1 ac = 0.5
  alter vstepn1 ac = -0.5
  alter vstepp2 ac = 0.5
  alter vstepn2 ac = -0.5
  ac lin 1 $&target $&target
  let gm = mag((v(outp) - v(outn))*admittance)/2
  let gain_{$name} = 2*gm/real(admittance)
  let loss_estimate_{$name}_pct = 100*k_now/(2*gain_{$name})
  let f0_copy_{$name}_pct = 100*(gm/(pi*imag(admittance)/(2*pi*target))/target - 1)
  print gain_{$name} loss_estimate_{$name}_pct f0_copy_{$name}_pct
  alter vstepp1 ac = 0
  alter vstepn1 ac = 0
  alter vstepp2 ac = 0
  alter vstepn2 ac = 0

  * the filter integrator's Gm at the same frequency
  alter ifilterp ac = 0.5
  alter ifiltern ac = -0.5
  ac lin 1 $&target $&target
  let admittance = 1/(v(filteroutp) - v(filteroutn))
  alter ifilterp ac = 0
  alter ifiltern ac = 0
  alter vfilterp ac = 0.5
  alter vfiltern ac = -0.5
  ac lin 1 $&target $&target
  let gm_filter = mag((v(filteroutp) - v(filteroutn))*admittance)/2
  let gm_match_{$name}_pct = 100*(gm/gm_filter - 1)
  print gm_match_{$name}_pct
  alter vfilterp ac = 0
  alter vfiltern ac = 0
  alter vstepp1 dc = 0
  alter vstepn1 dc = 0
  alter vstepp2 dc = 0
  alter vstepn2 dc = 0
  alter vrst dc = $vdd_level
  alter vrstb dc = 0

  let index = index + 1
end

let k_mean = ksum/3
let cnode_mean_pf = csum/3
print k_mean cnode_mean_pf

* 2 kHz code with a 2 mV follower offset, chopped and not
* The offset moves the A-side followers' threshold up 1 mV and the B side's down
* 1 mV, so that the sources' common mode, which sets Gm, stays put.
alterparam code0 = 0
alterparam code1 = 1
alterparam code2 = 0
alterparam periods = 10
alterparam halfstep = 0
let decision = 12*period
let stop = period + 2*decision
let maxstep = period/20
let before = period + decision + 10*period - 0.1u
let start = period + decision
foreach chopped 1 0
  foreach shift 0 2m
    alterparam chopping = $chopped
    reset
    foreach finger xm1a1 xm1a2
      let shifted = @m.xrefint.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto] + $shift/2
      alter @m.xrefint.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted
    end
    foreach finger xm1b1 xm1b2
      let shifted = @m.xrefint.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto] - $shift/2
      alter @m.xrefint.{$finger}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&shifted
    end
    tran 0.1u $&stop 0 $&maxstep
    let vout = v(outp) - v(outn)
    meas tran held find vout at=$&before
    set vout_{$chopped}_{$shift} = $&held
  end
end
let chopped_shift_pct = 100*($vout_1_2m/$vout_1_0 - 1)
let open_shift_pct = 100*($vout_0_2m/$vout_0_0 - 1)
let vout_offset_chopped_mv = 1000*$vout_1_2m
let vout_offset_open_mv = 1000*$vout_0_2m
print vout_offset_chopped_mv chopped_shift_pct vout_offset_open_mv open_shift_pct

* 2 kHz code with the steps' common mode 1 mV above icm, as a ladder centre offset
alterparam chopping = 1
alterparam lift = 1m
reset
tran 0.1u $&stop 0 $&maxstep
let vout = v(outp) - v(outn)
meas tran held find vout at=$&before
let centre_slope_pct_per_mv = 100*(held/$vout_1_0 - 1)
print centre_slope_pct_per_mv
alterparam lift = 0

* 200 Hz code at the half step, to part the swing's own loss from the rest
alterparam code0 = 1
alterparam code1 = 0
alterparam code2 = 0
alterparam periods = 100
alterparam halfstep = 1
alterparam chopping = 1
reset
let decision = 102*period
let stop = period + 2*decision
let maxstep = period/20
let start = period + decision
let before = start + 100*period - 0.1u
tran 0.1u $&stop 0 $&maxstep
let vout = v(outp) - v(outn)
let step = v(stepp2) - v(stepn2)
meas tran held find vout at=$&before
meas tran applied find step at=$&start
let vdsa = v(xrefint.on) - v(xrefint.sa)
let vdsb = v(xrefint.op) - v(xrefint.sb)
meas tran vdsa_half find vdsa at=$&before
meas tran vdsb_half find vdsb at=$&before
let least = vdsa_half
if vdsb_half lt least
  let least = vdsb_half
end
let follower_vds_half_200_mv = 1000*least
let swing_loss_200_pct = 100*(1 - k_low_code/(held/applied))
print follower_vds_half_200_mv swing_loss_200_pct
.endc

.end
