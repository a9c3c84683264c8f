* lulfilt reference ladder bench

.param vdd=1.8 vcm=0.55 code0=0 code1=1 code2=0

* supply, reference and code pins
vdd vdd 0 {vdd}
vladder vdd vddladder 0
iref 0 iref 10n
vcode0 code0drive 0 {code0*vdd}
vcode1 code1drive 0 {code1*vdd}
vcode2 code2drive 0 {code2*vdd}
rcode0 code0drive code0 1k
rcode1 code1drive code1 1k
rcode2 code2drive code2 1k

* bias lines as in the filter
xbias iref code0 code1 code2 nb nbq pb pbuf vdd 0 lulfilt_bias
rtune vcm vtune 10k
xvg vtune vg nb pb vdd 0 lulfilt_vgbias

* input pair at vcm through 10 kOhm, with a small common-mode step for the servo
vcm vcmdrive 0 dc {vcm} pwl(0 {vcm} 2m {vcm} 2.00002m {vcm+0.005}) ac 1
rcm vcmdrive vcm 1
rinp vcm inp 10k
rinn vcm inn 10k
xavg inp inn icm 0 lulfilt_average

* ladder, its icm through an ammeter
vicm icm icmladder 0
xladder icmladder stepp1 stepn1 stepp2 stepn2 thp1 thn1 thp2 thn2 pbuf vddladder 0 lulfilt_ladder

* Start the string near its taps and the servo near its rest, because the poly
* model also solves with the string at kilovolts
.nodeset v(thp1)=0.637 v(thp2)=0.636 v(stepp1)=0.557 v(stepp2)=0.553 v(xladder.mid)=0.55
.nodeset v(stepn2)=0.547 v(stepn1)=0.543 v(thn2)=0.464 v(thn1)=0.463 v(xladder.ng)=0.45

* reference integrator on the steps, held in reset
vhigh high 0 {vdd}
vlow low 0 0
rrst high rst 1k
rrstb low rstb 1k
rhold low hold 1k
rholdb high holdb 1k
rchop low chop 1k
rchopb high chopb 1k
rhalf low half 1k
rhalfb high halfb 1k
xrefint stepp1 stepn1 stepp2 stepn2 icm outp outn nb vg rst rstb hold holdb chop chopb half halfb vdd 0 lulfilt_refint

* two comparators' inputs on the thresholds, 0.2 pF a side
xcth1p thp1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcth1n thn1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcth2p thp2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcth2n thn2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1

* taps against icm
op
let icm = v(icm)
let incm = (v(inp) + v(inn))/2
let stepp1_mv = 1000*(v(stepp1) - icm)
let stepn1_mv = 1000*(v(stepn1) - icm)
let stepp2_mv = 1000*(v(stepp2) - icm)
let stepn2_mv = 1000*(v(stepn2) - icm)
let thp1_mv = 1000*(v(thp1) - icm)
let thn1_mv = 1000*(v(thn1) - icm)
let thp2_mv = 1000*(v(thp2) - icm)
let thn2_mv = 1000*(v(thn2) - icm)
let dv_mv = stepp1_mv - stepn1_mv
let half_ratio = (stepp2_mv - stepn2_mv)/dv_mv
let k_high = (thp1_mv - thn1_mv)/dv_mv
let k_low = (thp2_mv - thn2_mv)/dv_mv
let k_mean = (k_high + k_low)/2
let window_pct = 100*(k_high - k_low)/(k_high + k_low)
let centre_mv = 1000*((v(stepp1) + v(stepn1))/2 - icm)
let icm_offset_uv = 1e6*(icm - incm)
let icm_current_pa = 1e12*i(vicm)
let supply_na = 1e9*i(vladder)
print stepp1_mv stepn1_mv stepp2_mv stepn2_mv thp1_mv thn1_mv thp2_mv thn2_mv
print dv_mv half_ratio k_high k_low k_mean window_pct
print centre_mv icm_offset_uv icm_current_pa supply_na

* Void the run on a false operating point
if abs(dv_mv - 12) gt 6
  echo "ladder: dV of $&dv_mv mV is no ladder's; run void"
  meas ac void find v(icm) at=0
end

* centre against a 5 mV step of the input common mode
save mid icm thp1 thn1 xladder.mid
tran 0.5u 3m
let follow = (v(xladder.mid) - v(icm))*1000
meas tran centre_dip_mv min follow from=2m to=3m
meas tran centre_peak_mv max follow from=2m to=3m
meas tran centre_500us_mv find follow at=2.5m
meas tran centre_1ms_mv find follow at=3m

* closed-loop response of the centre to icm
ac dec 20 1 1meg
let track = v(xladder.mid)/v(icm)
let track_db = db(track)
meas ac servo_peak_db max track_db
meas ac servo_bw_hz when track_db=-3 fall=1
.endc

.end
