* lulfilt packet pump testbench

.include ../ip/lulfilt_bias.spice
.include ../ip/lulfilt_vgbias.spice
.include ../ip/lulfilt_average.spice
.include ../ip/lulfilt_pump.spice

.param vdd=1.8 vcm=0.55 kdv=0.15 w=0.0035 vh=0 pin=0.03

* Drive a phase line as the controller's inverter pair does
.subckt phase_drive in out outb vdd vss
xp1 outb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 outb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwout out vss 100f
cwoutb outb vss 100f
.ends phase_drive

* supply and the filter's bias, whose Vg replica loads vtune_filter
vdd vdd 0 {vdd}
iref 0 iref 10n
vcode code 0 {vdd}
rcode0 0 code0 1k
rcode1 code code1 1k
rcode2 0 code2 1k
xbias iref code0 code1 code2 nb nbq pb pbuf vdd 0 lulfilt_bias
xvg vtune_filter vg nb pb vdd 0 lulfilt_vgbias

* loop common mode from the input pair
vsig sig 0 {vcm}
rsigp sig inpin 10k
rsign sig innin 10k
xavg inpin innin icm 0 lulfilt_average

* packet references about icm through 1 MOhm as the ladder's taps
bthp1 thp1drive 0 v=v(icm)+kdv*(1+w)/2
bthn1 thn1drive 0 v=v(icm)-kdv*(1+w)/2
rthp1 thp1drive thp1 1meg
rthn1 thn1drive thn1 1meg

* vtune pin, pin above the driver's common mode, through 10 kOhm
vpin pindrive 0 {vcm+pin}
rpin pindrive vtune_pin 10k

* Controller phases. Packet k starts at 50 us + k 200 us: up for even k, dn
* for odd k, size 2^(k/2), share from 50 us to 100 us after the start. Then a
* share with no packet at 2.9 ms, clear at 3.05 ms, auto low from 3.25 ms to
* 3.45 ms, and nothing from 3.7 ms.
vup upsrc 0 pwl(0 0 50u 0 50.02u {vdd} 250u {vdd} 250.02u 0 450u 0 450.02u {vdd} 650u {vdd}
+ 650.02u 0 850u 0 850.02u {vdd} 1050u {vdd} 1050.02u 0 1250u 0 1250.02u {vdd} 1450u {vdd}
+ 1450.02u 0 1650u 0 1650.02u {vdd} 1850u {vdd} 1850.02u 0 2050u 0 2050.02u {vdd} 2250u {vdd}
+ 2250.02u 0 2450u 0 2450.02u {vdd} 2650u {vdd} 2650.02u 0)
vdn dnsrc 0 pwl(0 0 250u 0 250.02u {vdd} 450u {vdd} 450.02u 0 650u 0 650.02u {vdd} 850u {vdd}
+ 850.02u 0 1050u 0 1050.02u {vdd} 1250u {vdd} 1250.02u 0 1450u 0 1450.02u {vdd} 1650u {vdd}
+ 1650.02u 0 1850u 0 1850.02u {vdd} 2050u {vdd} 2050.02u 0 2250u 0 2250.02u {vdd} 2450u {vdd}
+ 2450.02u 0 2650u 0 2650.02u {vdd} 2850u {vdd} 2850.02u 0)
vshare sharesrc 0 pwl(0 0 100u 0 100.02u {vdd} 150u {vdd} 150.02u 0 300u 0 300.02u {vdd} 350u {vdd}
+ 350.02u 0 500u 0 500.02u {vdd} 550u {vdd} 550.02u 0 700u 0 700.02u {vdd} 750u {vdd}
+ 750.02u 0 900u 0 900.02u {vdd} 950u {vdd} 950.02u 0 1100u 0 1100.02u {vdd} 1150u {vdd}
+ 1150.02u 0 1300u 0 1300.02u {vdd} 1350u {vdd} 1350.02u 0 1500u 0 1500.02u {vdd} 1550u {vdd}
+ 1550.02u 0 1700u 0 1700.02u {vdd} 1750u {vdd} 1750.02u 0 1900u 0 1900.02u {vdd} 1950u {vdd}
+ 1950.02u 0 2100u 0 2100.02u {vdd} 2150u {vdd} 2150.02u 0 2300u 0 2300.02u {vdd} 2350u {vdd}
+ 2350.02u 0 2500u 0 2500.02u {vdd} 2550u {vdd} 2550.02u 0 2700u 0 2700.02u {vdd} 2750u {vdd}
+ 2750.02u 0 2900u 0 2900.02u {vdd} 2950u {vdd} 2950.02u 0)
vsize0 size0src 0 pwl(0 0 50u 0 50.02u {vdd} 450u {vdd} 450.02u 0 2850u 0 2850.02u {vdd} 3850u {vdd}
+ 3850.02u 0)
vsize1 size1src 0 pwl(0 0 450u 0 450.02u {vdd} 850u {vdd} 850.02u 0)
vsize2 size2src 0 pwl(0 0 850u 0 850.02u {vdd} 1250u {vdd} 1250.02u 0)
vsize3 size3src 0 pwl(0 0 1250u 0 1250.02u {vdd} 1650u {vdd} 1650.02u 0)
vsize4 size4src 0 pwl(0 0 1650u 0 1650.02u {vdd} 2050u {vdd} 2050.02u 0)
vsize5 size5src 0 pwl(0 0 2050u 0 2050.02u {vdd} 2450u {vdd} 2450.02u 0)
vsize6 size6src 0 pwl(0 0 2450u 0 2450.02u {vdd} 2850u {vdd} 2850.02u 0)
vclear clearsrc 0 pwl(0 0 3050u 0 3050.02u {vdd} 3100u {vdd} 3100.02u 0)
vauto autosrc 0 pwl(0 {vdd} 3250u {vdd} 3250.02u 0 3450u 0 3450.02u {vdd})
rup upsrc upin 1k
rdn dnsrc dnin 1k
rshare sharesrc sharein 1k
rsize0 size0src size0in 1k
rsize1 size1src size1in 1k
rsize2 size2src size2in 1k
rsize3 size3src size3in 1k
rsize4 size4src size4in 1k
rsize5 size5src size5in 1k
rsize6 size6src size6in 1k
rclear clearsrc clearin 1k
rauto autosrc autoin 1k
xdup upin up upb vdd 0 phase_drive
xddn dnin dn dnb vdd 0 phase_drive
xdshare sharein share shareb vdd 0 phase_drive
xdsize0 size0in size0 size0b vdd 0 phase_drive
xdsize1 size1in size1 size1b vdd 0 phase_drive
xdsize2 size2in size2 size2b vdd 0 phase_drive
xdsize3 size3in size3 size3b vdd 0 phase_drive
xdsize4 size4in size4 size4b vdd 0 phase_drive
xdsize5 size5in size5 size5b vdd 0 phase_drive
xdsize6 size6in size6 size6b vdd 0 phase_drive
xdclear clearin clear clearb vdd 0 phase_drive
xdauto autoin auto autob vdd 0 phase_drive

xpump vtune_int icm thp1 thn1 vtune_pin vtune_filter auto autob up upb dn dnb share shareb
+ size0 size0b size1 size1b size2 size2b size3 size3b size4 size4b size5 size5b size6 size6b
+ clear clearb vdd 0 lulfilt_pump

* Start the hold node vh above icm
.ic v(vtune_int)={vcm+vh}

* The packet is 0.2 mV on a 0.55 V node, and the default tolerance moves it
* by tens of uV. At 1e-4 the figures sit within 3 uV of a run at 1e-5 (tt), and
* the operating point still converges at 0 C, where 1e-5 does not. The options
* go in the netlist because reset restores those set in the control block.
.options reltol=1e-4 itl1=500

.control
set num_threads=1

save vtune_int icm vtune_filter vtune_pin xpump.aint xpump.apin
setplot const
let run = 0
let k = 0
let size = 1
let unit_least_uv = 1e9
let unit_most_uv = 0

* Run the middle of the span, both ends, then the middle at 70 C
while const.run < 4
  if const.run = 0
    set span = "0"
    alterparam vh = 0
    reset
    tran 1u 13.9m
  end
  if const.run = 1
    set span = "m60"
    alterparam vh = -0.06
    reset
    tran 1u 2.85m
  end
  if const.run = 2
    set span = "p60"
    alterparam vh = 0.06
    reset
    tran 1u 2.85m
  end
  if const.run = 3
    set span = "0_70c"
    alterparam vh = 0
    reset
    option temp=70
    tran 1u 13.9m
  end
  echo "pump: hold node started at $span mV"
  let hold = v(vtune_int) - v(icm)

  * Packet k: the step from before its share to after it, per unit
  let const.k = 0
  let const.size = 1
  while const.k < 14
    let before = 90u + 200u*const.k
    let after = 200u + 200u*const.k
    meas tran hold_before find hold at=$&before
    meas tran hold_after find hold at=$&after
    let unit_uv = 1e6*(hold_after - hold_before)/const.size
    if const.k % 2 = 0
      echo "unit_up_s{$&const.size}_{$span}_uv = $&unit_uv"
    else
      echo "unit_dn_s{$&const.size}_{$span}_uv = $&unit_uv"
      let unit_uv = -unit_uv
      let const.size = 2*const.size
    end
    if unit_uv lt const.unit_least_uv
      let const.unit_least_uv = unit_uv
    end
    if unit_uv gt const.unit_most_uv
      let const.unit_most_uv = unit_uv
    end
    let const.k = const.k + 1
  end

  * Step at the fall of share after the first up and dn packets
  meas tran up_fall_before find hold at=149u
  meas tran up_fall_after find hold at=160u
  meas tran dn_fall_before find hold at=349u
  meas tran dn_fall_after find hold at=360u
  let share_fall_up_uv = 1e6*(up_fall_after - up_fall_before)
  let share_fall_dn_uv = 1e6*(dn_fall_after - dn_fall_before)
  echo "share_fall_up_{$span}_uv = $&share_fall_up_uv"
  echo "share_fall_dn_{$span}_uv = $&share_fall_dn_uv"

  * Share with no packet, clear, the auto mux and the drift
  if const.run = 0
    meas tran no_packet_before find hold at=2890u
    meas tran no_packet_rise find hold at=2910u
    meas tran no_packet_fall find hold at=2940u
    meas tran no_packet_after find hold at=2960u
    let no_packet_uv = 1e6*(no_packet_after - no_packet_before)
    let share_rise_no_packet_uv = 1e6*(no_packet_rise - no_packet_before)
    let share_fall_no_packet_uv = 1e6*(no_packet_after - no_packet_fall)
    print no_packet_uv share_rise_no_packet_uv share_fall_no_packet_uv
    meas tran cleared find hold at=3090u
    meas tran clear_after find hold at=3200u
    let clear_held_uv = 1e6*cleared
    let clear_residue_uv = 1e6*clear_after
    print clear_held_uv clear_residue_uv
    let filter_from_hold = v(vtune_filter) - v(vtune_int)
    let filter_from_pin = v(vtune_filter) - v(vtune_pin)
    meas tran high_error find filter_from_hold at=3240u
    meas tran low_error find filter_from_pin at=3440u
    meas tran auto_fall_before find hold at=3240u
    meas tran auto_fall_after find hold at=3300u
    meas tran auto_rise_before find hold at=3440u
    meas tran auto_rise_after find hold at=3500u
    * Both mux gates need about 1.05 V to conduct with their sources near icm
    let both_on = (v(xpump.aint) lt v(xpump.apin))*v(xpump.aint) + (v(xpump.aint) ge v(xpump.apin))*v(xpump.apin)
    meas tran mux_overlap_v max both_on from=3200u to=3600u
    let mux_high_error_uv = 1e6*high_error
    let mux_low_error_uv = 1e6*low_error
    let auto_fall_step_uv = 1e6*(auto_fall_after - auto_fall_before)
    let auto_rise_step_uv = 1e6*(auto_rise_after - auto_rise_before)
    print mux_high_error_uv mux_low_error_uv auto_fall_step_uv auto_rise_step_uv
  end
  if const.run = 0 or const.run = 3
    meas tran drift_start find hold at=3.7m
    meas tran drift_end find hold at=13.9m
    let drift_uv = 1e6*(drift_end - drift_start)
    echo "drift_{$span}_uv = $&drift_uv"
  end
  let const.run = const.run + 1
  destroy
end
setplot const
print unit_least_uv unit_most_uv
.endc

.end
