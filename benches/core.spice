* lulfilt drawn core common-mode loop bench

.include ../ip/lulfilt_ota.spice
.include ../ip/lulfilt_integrator.spice
.include ../ip/lulfilt_bias.spice
.include ../ip/lulfilt_vgbias.spice
.include ../ip/lulfilt_buffer.spice
.include ../ip/lulfilt_average.spice
.include adc_load.spice

.param vdd=1.8 vcm=0.55 code0=1 code1=0 code2=0

* supply, references and pins
vdd vdd 0 {vdd}
vcmsrc vcmdrive 0 {vcm}
rcm vcmdrive vcm 10k
iref 0 iref 10n
rtune vcm vtune 10k
vcode0 code0drive 0 {code0*vdd}
vcode1 code1drive 0 {code1*vdd}
vcode2 code2drive 0 {code2*vdd}
rcode0 code0drive code0 1k
rcode1 code1drive code1 1k
rcode2 code2drive code2 1k

* bias as in the filter
xbias iref code0 code1 code2 nb nbq pb pbuf vdd 0 lulfilt_bias
xvg vtune vg nb pb vdd 0 lulfilt_vgbias

* Drive the inputs from vcm through 10 kOhm, where the BP node would sit, and
* take the reference from the filter's input average, as in lulfilt.
vsig sig 0 {vcm}
rinp sig inp 10k
rinn sig inn 10k
rrefp sig refp 10k
rrefn sig refn 10k
xavg refp refn icm 0 lulfilt_average

* drawn integrator, loaded as gm3 on the LP node
xcore inp inn outp outn sensep sensen icm icm vg nb vdd 0 lulfilt_integrator
xgm4 outn outp bpp bpn bpp bpn icm icm vg nb vdd 0 lulfilt_ota
cbpp bpp 0 8p
cbpn bpn 0 8p
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
cwlpp outp 0 30f
cwlpn outn 0 30f
xbuffer outp outn lpp lpn pbuf vdd 0 lulfilt_buffer
xclock track trackb reset 0 adc_clock
xadcp lpp track trackb reset vdd 0 adc_load
xadcn lpn track trackb reset vdd 0 adc_load

* Break the loop at the sense inputs: DC closes through the inductors, AC enters through the capacitors.
lsensep outp sensep 1e12
lsensen outn sensen 1e12
cinjectp inject sensep 1
cinjectn inject sensen 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
let index = 0
let least = 180

foreach name 200 2k 20k
  let one0 = index eq 0
  let one1 = index eq 1
  let one2 = index eq 2
  alterparam code0 = $&one0
  alterparam code1 = $&one1
  alterparam code2 = $&one2
  reset
  ac dec 40 0.01 10meg

  * common-mode loop gain of the core
  let loop = -(v(outp) + v(outn))/(v(sensep) + v(sensen))
  let gain = db(loop)
  let margin = 180 + 180/pi*cph(loop)
  meas ac pm_{$name}_deg find margin when gain=0 fall=1
  meas ac fc_{$name}_hz when gain=0 fall=1
  meas ac dc_{$name}_db find gain at=0.01
  let this = pm_{$name}_deg
  if this lt least
    let least = this
  end
  let index = index + 1
end

let cmfb_pm_deg = least
print cmfb_pm_deg
.endc

.end
