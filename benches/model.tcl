# lulfilt model bench

set root [pwd]
source [file join $root scripts model_run.tcl]

set codes {200 2k 20k}
set targets {200 2000 20000}
set vcm 0.55
set tunes {-0.04 -0.03 -0.02 -0.01 0 0.01 0.02 0.03 0.04}
# DC sweeps at five vtune settings, because the curvature follows the degeneration's share
set sweep_tunes {-0.04 -0.02 0 0.02 0.04}
set differentials {0.02 0.04 0.06 0.08 0.1 0.12}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc note {message} {
    puts stderr "model: $message"
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set corner_temp $::env(SIGNOFF_TEMP)

# Compare f0, or with the argument thd the LP output's THD
set mode [lindex $argv 0]
if {$mode ni {"" thd}} {
    fail "unknown argument \"$mode\", which is none of thd and nothing"
}
set thd_only [expr {$mode eq "thd"}]
set vdd $::env(SIGNOFF_VDD)

proc read_text {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy the corner's header at another temperature

proc header_at {temp} {
    global folder
    set lines {}
    set found 0
    foreach line [split [read_text $::env(SIGNOFF_HEADER)] \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            incr found
            set line ".temp $temp"
        }
        lappend lines $line
    }
    if {$found != 1} {
        fail "the corner header holds $found .temp lines, expected one"
    }
    set path [file join $folder header_$temp.spice]
    write_text $path [join $lines \n]
    return $path
}

# Run one deck and keep its output and its messages apart, because ngspice
# writes notes to stderr unbuffered and they can land inside a buffered
# figure line when both streams share one file

proc run_deck {name text} {
    global folder
    set deck [file join $folder $name.spice]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    write_text $deck $text
    note "running $name"
    if {[catch {exec ngspice -b $deck > $log 2> $messages} message]} {
        fail "ngspice failed on $name (see $log and $messages): [lindex [split $message \n] 0]"
    }
    set output [read_text $log]
    foreach line [concat [split $output \n] [split [read_text $messages] \n]] {
        if {[regexp -nocase {^\s*(error|.*fatal)} $line]} {
            fail "$name: $line"
        }
    }
    return $output
}

# Take the numbers of every figure line that starts with a key

proc rows {output key width} {
    if {[catch {modelrun::figure_rows $output $key $width} result]} {
        fail $result
    }
    return $result
}

# Code pins of one code index

proc code_params {index} {
    set lines {}
    foreach bit {0 1 2} {
        lappend lines "alterparam code$bit = [expr {$bit == $index ? 1 : 0}]"
    }
    return [join $lines \n]
}

# Bias and supply lines of both decks

proc pins_text {} {
    global vdd vcm
    return "
.param vdd=$vdd vcm=$vcm tune=0 code0=0 code1=0 code2=0 vd=0
vdd vdd 0 {vdd}
vcmsrc vcmdrive 0 {vcm}
rcm vcmdrive vcm 10k
iref 0 iref 10n
vtune tunedrive 0 {vcm+tune}
rtune tunedrive vtune 10k
vcode0 code0drive 0 {code0*vdd}
vcode1 code1drive 0 {code1*vdd}
vcode2 code2drive 0 {code2*vdd}
rcode0 code0drive code0 1k
rcode1 code1drive code1 1k
rcode2 code2drive code2 1k
"
}

# Gm of the transconductor on each bias line against vtune, and its DC transfer
# where the model is fitted

proc block_runs {temp transfer} {
    global codes tunes sweep_tunes differentials
    set header [header_at $temp]
    set text "* lulfilt transconductor block runs at $temp C
.include $header
.include $::env(SIGNOFF_NETLIST)
[pins_text]
xbias iref code0 code1 code2 nb nbq pb pbuf vdd 0 lulfilt_bias
xvg vtune vg nb pb vdd 0 lulfilt_vgbias
vin incm 0 {vcm}
"
    # The nb line's negative input follows its positive one through a
    # controlled source, so that one DC sweep of vdpnb takes the transfer
    foreach line {nb nbq} {
        set negative [expr {$line eq "nb" ? "ednnb innnb incm inpnb incm -1" : "vdn$line incm inn$line dc {vd/2} ac 0.5"}]
        append text "
vdp$line inp$line incm dc {vd/2} ac 0.5
$negative
x$line inp$line inn$line outp$line outn$line outp$line outn$line vcm vcm vg $line vdd 0 lulfilt_ota
voutp$line outp$line 0 {vcm}
voutn$line outn$line 0 {vcm}
"
    }
    append text "
* one transconductor closed on itself as gm2 is, for the node common mode
xcm outncm outpcm outpcm outncm outpcm outncm vcm vcm vg nb vdd 0 lulfilt_ota

* copy of one tail half, to read I_B
xtail1 tail nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtail2 tail nb 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58
vtail tail 0 0.2

* copy of the replica current I_T, to read it
xitcopy itcopy pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
vitcopy itcopy 0 0.8

.control
set num_threads=1
"
    set index 0
    foreach code $codes {
        append text "
[code_params $index]
alterparam vd = 0
"
        foreach tune $tunes {
            append text "alterparam tune = $tune
reset
ac lin 1 1 1
let gmnb = real(i(voutpnb) - i(voutnnb))/2
let gmnbq = real(i(voutpnbq) - i(voutnnbq))/2
echo \"gm $index $tune \$&gmnb \$&gmnbq\"
"
        }
        append text "alterparam tune = 0
reset
op
let ib = i(vtail)
echo \"ib $index \$&ib\"
let it = i(vitcopy)
echo \"it $index \$&it\"
let dcm = (v(outpcm) + v(outncm))/2 - v(vcm)
echo \"cm $index \$&dcm\"
"
        if {$transfer} {
            # vdpnb carries half of the differential input
            set first [expr {[lindex $differentials 0] / 2.0}]
            set last [expr {[lindex $differentials end] / 2.0}]
            set step [expr {([lindex $differentials 1] - [lindex $differentials 0]) / 2.0}]
            foreach tune $sweep_tunes {
                append text "alterparam tune = $tune
reset
dc vdpnb $first $last $step
let iout = (i(voutpnb) - i(voutnnb))/2
let vdsweep = 2*(v(inpnb) - v(incm))
let point = 0
while point < length(iout)
  let vdpoint = vdsweep\[point\]
  let ipoint = iout\[point\]
  echo \"dc $index $tune \$&vdpoint \$&ipoint\"
  let point = point + 1
end
"
            }
            append text "alterparam tune = 0\nreset\n"
        }
        incr index
    }
    append text ".endc
.end
"
    set output [run_deck blocks_$temp $text]

    # Collect per code
    set result [dict create]
    set index 0
    foreach code $codes {
        set gms {}
        set gmqs {}
        set bias {}
        foreach row [rows $output gm 4] {
            lassign $row at tune gm gmq
            if {$at == $index} {
                lappend gms [list [expr {$::vcm + $tune}] $gm]
                lappend gmqs $gmq
            }
        }
        set sweeps [dict create]
        foreach row [rows $output dc 4] {
            lassign $row at tune differential current
            if {$at == $index} {
                dict lappend sweeps $tune [list $differential $current]
            }
        }
        foreach row [rows $output ib 2] {
            lassign $row at current
            if {$at == $index} {
                lappend bias [expr {abs($current)}]
            }
        }
        set replica {}
        foreach row [rows $output it 2] {
            lassign $row at current
            if {$at == $index} {
                lappend replica [expr {abs($current)}]
            }
        }
        set offsets {}
        foreach row [rows $output cm 2] {
            lassign $row at offset
            if {$at == $index} {
                lappend offsets $offset
            }
        }
        if {[llength $gms] != [llength $tunes] || [llength $bias] != 1 || [llength $replica] != 1
                || [llength $offsets] != 1} {
            fail "block run at $temp C: missing figures for the $code code"
        }
        if {$transfer} {
            if {[dict size $sweeps] != [llength $sweep_tunes]} {
                fail "block run at $temp C: DC sweeps at [dict size $sweeps] vtune settings for the $code code, expected [llength $sweep_tunes]"
            }
            dict for {tune points} $sweeps {
                if {[llength $points] != [llength $differentials]} {
                    fail "block run at $temp C: [llength $points] DC points at vtune offset $tune for the $code code"
                }
            }
        } elseif {[dict size $sweeps] != 0} {
            fail "block run at $temp C: DC sweeps that were not asked for"
        }
        dict set result $code [dict create gm $gms gmq $gmqs dc $sweeps ib [lindex $bias 0] it [lindex $replica 0] dcm [lindex $offsets 0]]
        incr index
    }
    return $result
}

# The filter with its source resistors and the ADC on every output

proc filter_lines {} {
    return "rinp sigp inp 10k
rinn sign inn 10k
xdut inp inn lpp lpn bpp bpn vtune iref code0 code1 code2 vdd 0 nb vg pbuf lulfilt
xclock track trackb reset 0 adc_clock
xadclpp lpp track trackb reset vdd 0 adc_load
xadclpn lpn track trackb reset vdd 0 adc_load
xadcbpp bpp track trackb reset vdd 0 adc_load
xadcbpn bpn track trackb reset vdd 0 adc_load"
}

# f0 and node capacitance of the transistor filter at the centre of vtune

proc filter_runs {temp} {
    global codes targets
    set header [header_at $temp]
    set text "* lulfilt filter runs at $temp C
.include $header
.include $::env(SIGNOFF_NETLIST)
.include [file join $::root ip lulfilt.spice]
.include [file join $::root benches adc_load.spice]
[pins_text]
vsigp sigp 0 dc {vcm} ac 0.5
vsign sign 0 dc {vcm} ac -0.5
[filter_lines]

* differential current into one node at a time
ibpp 0 xdut.bp_p dc 0 ac 0
ibpn 0 xdut.bp_n dc 0 ac 0
ilpp 0 xdut.lp_p dc 0 ac 0
ilpn 0 xdut.lp_n dc 0 ac 0

.control
set num_threads=1
let w = 2*pi*300k
"
    set index 0
    foreach code $codes target $targets {
        set low [expr {$target / 30.0}]
        set high [expr {$target * 30.0}]
        append text "
[code_params $index]
alter vsigp ac = 0.5
alter vsign ac = -0.5
reset
op
let cmbp = (v(xdut.bp_p) + v(xdut.bp_n))/2 - v(vcm)
echo \"cmbp $index \$&cmbp\"
let cmlp = (v(xdut.lp_p) + v(xdut.lp_n))/2 - v(vcm)
echo \"cmlp $index \$&cmlp\"
ac dec 100 $low $high
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac fcross when bpph=0 fall=1
let flow = fcross*0.98
let fhigh = fcross*1.02
ac lin 201 \$&flow \$&fhigh
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac fzero when bpph=0 fall=1
echo \"f0 $index \$&fzero\"

alter vsigp ac = 0
alter vsign ac = 0
alter ibpp ac = 0.5
alter ibpn ac = -0.5
ac lin 1 300k 300k
let cbp = imag(1/v(xdut.bp_p, xdut.bp_n))/w
echo \"capbp $index \$&cbp\"
alter ibpp ac = 0
alter ibpn ac = 0
alter ilpp ac = 0.5
alter ilpn ac = -0.5
ac lin 1 300k 300k
let clp = imag(1/v(xdut.lp_p, xdut.lp_n))/w
echo \"caplp $index \$&clp\"
alter ilpp ac = 0
alter ilpn ac = 0
"
        incr index
    }
    append text ".endc
.end
"
    set output [run_deck filter_$temp $text]
    set result [dict create]
    set index 0
    foreach code $codes {
        set found 0
        foreach row [rows $output f0 2] {
            lassign $row at f0
            if {$at == $index} {
                dict set result $code f0 $f0
                incr found
            }
        }
        foreach key {capbp caplp cmbp cmlp} name {cbp clp cmbp cmlp} {
            foreach row [rows $output $key 2] {
                lassign $row at value
                if {$at == $index} {
                    dict set result $code $name $value
                    incr found
                }
            }
        }
        if {$found != 5} {
            fail "filter run at $temp C: missing figures for the $code code"
        }
        incr index
    }
    return $result
}

# THD of the transistor filter's LP output at the 2 kHz code trimmed to 2 kHz,
# as the thd bench measures it, for a 200 Hz tone of the given peak on each side

proc transistor_thd {name peak} {
    global folder
    set header [header_at 27]
    set tone [file join $folder $name.txt]
    set text "* lulfilt transistor THD, $name
.include $header
.include $::env(SIGNOFF_NETLIST)
.include [file join $::root ip lulfilt.spice]
.include [file join $::root benches adc_load.spice]
[pins_text]
vsigp sigp 0 dc {vcm} ac 0.5 sin({vcm} $peak 200 0 0 0)
vsign sign 0 dc {vcm} ac -0.5 sin({vcm} $peak 200 0 0 180)
[filter_lines]

.control
set num_threads=1
set numdgt=15
[code_params 1]
let low = -0.06
let high = 0.06
let step = 0
while step lt 12
  let middle = (low + high)/2
  alterparam tune = \$&middle
  reset
  ac dec 40 100 40k
  let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
  meas ac fcross when bpph=0 fall=1
  if fcross lt 2000
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let tune = (low + high)/2
alterparam tune = \$&tune
reset
echo \"tune \$&tune\"
save lpp lpn sigp sign
tran 1u 30m 0 2u
let out = v(lpp) - v(lpn)
let in = v(sigp) - v(sign)
set wr_singlescale
set wr_vecnames
wrdata $tone out in
.endc
.end
"
    set output [run_deck $name $text]
    set tune [rows $output tune 1]
    if {[llength $tune] != 1} {
        fail "$name: expected one trimmed vtune, got [llength $tune]"
    }
    if {[catch {
        set wave [tone::read_wave $tone]
        set result [tone::measure $wave 0.01 200 4 10000.0 50e-6]
    } message]} {
        fail "$name: $message"
    }
    return [list [lindex $tune 0 0] [dict get $result figures thd_db]]
}

# Fit the model's parameters from block and filter runs at one temperature, with
# rho from the block runs at every temperature

proc fit_at {temp runs law} {
    global codes vcm
    set blocks [dict get $runs $temp blocks]
    set filter [dict get $runs $temp filter]
    set kelvin [expr {$temp + 273.15}]
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set data [dict create]
    foreach code $codes {
        dict set data $code [dict get $blocks $code gm]
    }
    if {[catch {modelfit::fit_gm $temp $vcm $data} fit]} {
        fail "Gm fit at $temp C: $fit"
    }
    set n [dict get $fit n]
    set params [dict create LULFILT_N $n LULFILT_T_FIT $temp]
    foreach code $codes {
        set suffix [string toupper $code]
        set a [dict get $fit $code a]
        set b [dict get $fit $code b]
        set gms {}
        set by_tune [dict create]
        foreach pair [dict get $blocks $code gm] {
            lappend gms [lindex $pair 1]
            dict set by_tune [format %.4f [expr {[lindex $pair 0] - $vcm}]] [lindex $pair 1]
        }
        if {[catch {
            set kq [modelfit::ratio [dict get $blocks $code gmq] $gms]

            # Fit the transfer at each vtune, then its curvature against the followers' share
            set cubic {}
            set quintic {}
            dict for {tune points} [dict get $blocks $code dc] {
                set key [format %.4f $tune]
                if {![dict exists $by_tune $key]} {
                    error "no Gm at vtune offset $tune"
                }
                lassign [modelfit::fit_transfer [dict get $by_tune $key] $points] k3 k5 limit
                set share [expr {$a / ($a + $b * exp(-$tune / ($n * $thermal)))}]
                lappend cubic [list $share [expr {$k3 * $kelvin ** 2}]]
                lappend quintic [list $share [expr {$k5 * $kelvin ** 4}]]
            }
            lassign [modelfit::quadratic $cubic] k3_t2 k3_s_t2 k3_ss_t2
            lassign [modelfit::quadratic $quintic] k5_t4 k5_s_t4 k5_ss_t4

            # Take rho from the transconductor's Gm at the centre of vtune at every temperature
            lassign [dict get $law $code ib] ib_0 ib_70
            set residual_points {}
            foreach run_temp {0 27 70} {
                set centre ""
                foreach pair [dict get $runs $run_temp blocks $code gm] {
                    if {abs([lindex $pair 0] - $vcm) < 1e-6} {
                        set centre [lindex $pair 1]
                    }
                }
                if {$centre eq ""} {
                    error "no Gm at the centre of vtune at $run_temp C"
                }
                lappend residual_points [list $run_temp $centre [expr {$ib_0 + ($ib_70 - $ib_0) * $run_temp / 70.0}]]
            }
            lassign [modelfit::gm_residual $residual_points $temp] rho_0 rho_27 rho_70
        } message]} {
            fail "fit of the $code code at $temp C: $message"
        }
        dict set params LULFILT_A_T_$suffix [dict get $fit $code a_t]
        dict set params LULFILT_B_T_$suffix [dict get $fit $code b_t]
        dict set params LULFILT_KQ_$suffix $kq
        # gm1 hangs on nb with gm3 and gm4, so its bias ratio is one
        dict set params LULFILT_KG_$suffix 1.0
        dict set params LULFILT_K3_T2_$suffix $k3_t2
        dict set params LULFILT_K3_S_T2_$suffix $k3_s_t2
        dict set params LULFILT_K3_SS_T2_$suffix $k3_ss_t2
        dict set params LULFILT_K5_T4_$suffix $k5_t4
        dict set params LULFILT_K5_S_T4_$suffix $k5_s_t4
        dict set params LULFILT_K5_SS_T4_$suffix $k5_ss_t4
        dict set params LULFILT_VM_T [expr {$limit / $kelvin}]
        dict set params LULFILT_DCM_T_$suffix [expr {[dict get $blocks $code dcm] / $kelvin}]
        dict set params LULFILT_C_BP_$suffix [dict get $filter $code cbp]
        dict set params LULFILT_C_LP_$suffix [dict get $filter $code clp]
        dict set params LULFILT_IB_0_$suffix $ib_0
        dict set params LULFILT_IB_70_$suffix $ib_70
        dict set params LULFILT_RHO_0_$suffix $rho_0
        dict set params LULFILT_RHO_27_$suffix $rho_27
        dict set params LULFILT_RHO_70_$suffix $rho_70
        set centre_share [expr {$a / ($a + $b)}]
        dict set params k3_centre_$code [expr {($k3_t2 + $k3_s_t2 * $centre_share + $k3_ss_t2 * $centre_share ** 2) / $kelvin ** 2}]
        dict set params k5_centre_$code [expr {($k5_t4 + $k5_s_t4 * $centre_share + $k5_ss_t4 * $centre_share ** 2) / $kelvin ** 4}]
        dict set params fit_max_pct_$code [dict get $fit $code max_pct]
    }
    return $params
}

# Build the model with one set of parameters

proc build_model {name params} {
    global folder
    set path [file join $folder $name.f]
    modelrun::write_params $path $params
    if {[catch {modelrun::build $path [file join $folder $name.vvp]} image]} {
        fail $image
    }
    return $image
}

# f0 of the model at each code

proc model_f0 {image params tune temp} {
    global codes folder vcm
    set result [dict create]
    set index 0
    foreach code $codes {
        if {[catch {modelrun::f0 $image $folder $params $index [expr {$vcm + $tune}] $vcm $temp} f0]} {
            fail "model f0 of the $code code at $temp C: $f0"
        }
        dict set result $code $f0
        incr index
    }
    return $result
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Block and filter runs at 0 C, 27 C and 70 C, the corner's own among them, with
# the DC sweeps only where the model is fitted

note "corner $::env(SIGNOFF_CORNER), $corner_temp C, vdd $vdd V"
foreach temp {0 27 70} {
    if {$corner_temp == $temp} {
        set corner_temp $temp
    }
}
if {$corner_temp ni {0 27 70}} {
    fail "the corner's temperature $corner_temp C is none of 0 C, 27 C and 70 C, at which rho is taken"
}
set runs [dict create]
foreach temp {0 27 70} {
    set transfer [expr {$temp == 27 || $temp == $corner_temp}]
    set filter {}
    if {!$thd_only || $temp == $corner_temp} {
        set filter [filter_runs $temp]
    }
    dict set runs $temp [dict create blocks [block_runs $temp $transfer] filter $filter]
}

# I_B of each code against temperature, from the bias mirror in the block runs,
# and the replica current I_T, which the model leaves out but the bench reports
set law [dict create]
foreach code $codes {
    foreach current {ib it} {
        set points {}
        foreach temp {0 70} {
            lappend points [list $temp [dict get $runs $temp blocks $code $current]]
        }
        if {[catch {modelfit::bias_law $points} line]} {
            fail "$current of the $code code against temperature: $line"
        }
        dict set law $code $current $line
    }
}

# Fit at the corner's temperature
set blocks [dict get $runs $corner_temp blocks]
set filter [dict get $runs $corner_temp filter]
set params [fit_at $corner_temp $runs $law]
set image [build_model model_$corner_temp $params]

# Model against transistors in THD at two amplitudes, 2 kHz code
if {$thd_only} {
    foreach mvpp {60 200} {
        set peak [expr {0.25e-3 * $mvpp}]
        lassign [transistor_thd thd_$mvpp $peak] tune transistor
        if {[catch {modelrun::thd $image $folder 1 [expr {$vcm + $tune}] $vcm $corner_temp 200 [expr {2.0 * $peak}]} model_thd]} {
            fail "model THD at $mvpp mVpp: $model_thd"
        }
        figure thd_transistor_${mvpp}mvpp_db $transistor
        figure thd_model_${mvpp}mvpp_db $model_thd
        figure thd_gap_${mvpp}mvpp_db [expr {$model_thd - $transistor}]
    }
    exit 0
}
set model [model_f0 $image $params 0 $corner_temp]

foreach code $codes {
    set suffix [string toupper $code]
    figure ib_${code}_na [expr {1e9 * [dict get $blocks $code ib]}]
    figure gm_fit_max_${code}_pct [dict get $params fit_max_pct_$code]
    figure kq_$code [dict get $params LULFILT_KQ_$suffix]
    figure k3_${code}_per_v2 [dict get $params k3_centre_$code]
    figure k5_${code}_per_v4 [dict get $params k5_centre_$code]
    figure rho_0c_$code [dict get $params LULFILT_RHO_0_$suffix]
    figure rho_70c_$code [dict get $params LULFILT_RHO_70_$suffix]
    figure node_cm_${code}_mv [expr {1e3 * [dict get $blocks $code dcm]}]
    figure filter_cm_bp_${code}_mv [expr {1e3 * [dict get $filter $code cmbp]}]
    figure filter_cm_lp_${code}_mv [expr {1e3 * [dict get $filter $code cmlp]}]
    figure cbp_${code}_pf [expr {1e12 * [dict get $filter $code cbp]}]
    figure clp_${code}_pf [expr {1e12 * [dict get $filter $code clp]}]
}
figure slope_factor [dict get $params LULFILT_N]
foreach code $codes {
    set transistor [dict get $filter $code f0]
    figure f0_transistor_${code}_hz $transistor
    figure f0_model_${code}_hz [dict get $model $code]
    figure f0_err_${code}_pct [modelfit::error_pct [dict get $model $code] $transistor]
}

# Fit at 27 C and predict 0 C and 70 C at the same process corner

if {$corner_temp == 27} {
    set warm_params $params
    set warm_image $image
} else {
    set warm_params [fit_at 27 $runs $law]
    set warm_image [build_model model_27 $warm_params]
}
set errors {}
foreach temp {0 70} {
    set predicted [model_f0 $warm_image $warm_params 0 $temp]
    foreach code $codes {
        set error [modelfit::error_pct [dict get $predicted $code] [dict get $runs $temp filter $code f0]]
        lappend errors $error
        figure f0_err_${temp}c_from_27c_${code}_pct $error
    }
}
foreach code $codes {
    figure ib_rise_0c_to_70c_${code}_pct [modelfit::error_pct [lindex [dict get $law $code ib] 1] [lindex [dict get $law $code ib] 0]]
    figure it_rise_0c_to_70c_${code}_pct [modelfit::error_pct [lindex [dict get $law $code it] 1] [lindex [dict get $law $code it] 0]]
}
figure f0_err_temp_worst_pct [modelfit::worst $errors]
