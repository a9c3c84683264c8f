* lulfilt common-mode loop bench

.include ../ip/lulfilt_ota.spice
.include ../ip/lulfilt_integrator.spice
.include ../ip/lulfilt_bias.spice
.include ../ip/lulfilt_vgbias.spice
.include ../ip/lulfilt_buffer.spice
.include ../ip/lulfilt_average.spice
.include adc_load.spice

* The biquad as in lulfilt, with the sense inputs of each node brought out
* so that every loop of a node opens at one point.
.subckt lulfilt_open inp inn lpp lpn bpp bpn bpsp bpsn lpsp lpsn vtune iref code0 code1 code2 vdd vss
xbias iref code0 code1 code2 nb nbq pb pbuf vdd vss lulfilt_bias
xvg vtune vg nb pb vdd vss lulfilt_vgbias
xavg inp inn icm vss lulfilt_average
xgm1 inp inn bp_p bp_n bpsp bpsn icm icm vg nb vdd vss lulfilt_ota
xgm2 bp_n bp_p bp_p bp_n bpsp bpsn icm icm vg nbq vdd vss lulfilt_ota
xint4 lp_n lp_p bp_p bp_n bpsp bpsn icm icm vg nb vdd vss lulfilt_integrator
xint3 bp_p bp_n lp_p lp_n lpsp lpsn icm icm vg nb vdd vss lulfilt_integrator
xclp lp_p vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcln lp_n vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xbuflp lp_p lp_n lpp lpn pbuf vdd vss lulfilt_buffer
xbufbp bp_p bp_n bpp bpn pbuf vdd vss lulfilt_buffer
cwbpp bp_p vss 40f
cwbpn bp_n vss 40f
cwlpp lp_p vss 30f
cwlpn lp_n vss 30f
cwvg vg vss 50f
cwnb nb vss 50f
.ends lulfilt_open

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
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rinp sigp inp 10k
rinn sign inn 10k

* BP loops open: DC closes through the inductors, AC enters through the capacitors
xbp inp inn lpp1 lpn1 bpp1 bpn1 bpsp1 bpsn1 lpsp1 lpsn1 vtune iref code0 code1 code2 vdd 0 lulfilt_open
lbpp xbp.bp_p bpsp1 1e12
lbpn xbp.bp_n bpsn1 1e12
cbpp inject bpsp1 1
cbpn inject bpsn1 1
rlpp xbp.lp_p lpsp1 1
rlpn xbp.lp_n lpsn1 1

* LP loop open
xlp inp inn lpp2 lpn2 bpp2 bpn2 bpsp2 bpsn2 lpsp2 lpsn2 vtune iref code0 code1 code2 vdd 0 lulfilt_open
llpp xlp.lp_p lpsp2 1e12
llpn xlp.lp_n lpsn2 1e12
clpp inject lpsp2 1
clpn inject lpsn2 1
rbpp xlp.bp_p bpsp2 1
rbpn xlp.bp_n bpsn2 1

vinject inject 0 dc 0 ac 1

* ADC on every output
xclock track trackb reset 0 adc_clock
xadc1 lpp1 track trackb reset vdd 0 adc_load
xadc2 lpn1 track trackb reset vdd 0 adc_load
xadc3 bpp1 track trackb reset vdd 0 adc_load
xadc4 bpn1 track trackb reset vdd 0 adc_load
xadc5 lpp2 track trackb reset vdd 0 adc_load
xadc6 lpn2 track trackb reset vdd 0 adc_load
xadc7 bpp2 track trackb reset vdd 0 adc_load
xadc8 bpn2 track trackb reset vdd 0 adc_load

.control
set num_threads=1
let index = 0

foreach name 200 2k 20k
  let one0 = index eq 0
  let one1 = index eq 1
  let one2 = index eq 2
  alterparam code0 = $&one0
  alterparam code1 = $&one1
  alterparam code2 = $&one2
  reset
  ac dec 40 0.01 10meg

  * loop gain of each node's common mode
  let loopbp = -(v(xbp.bp_p) + v(xbp.bp_n))/(v(bpsp1) + v(bpsn1))
  let looplp = -(v(xlp.lp_p) + v(xlp.lp_n))/(v(lpsp2) + v(lpsn2))
  let gainbp = db(loopbp)
  let gainlp = db(looplp)
  let marginbp = 180 + 180/pi*cph(loopbp)
  let marginlp = 180 + 180/pi*cph(looplp)
  meas ac pm_bp_{$name}_deg find marginbp when gainbp=0 fall=1
  meas ac pm_lp_{$name}_deg find marginlp when gainlp=0 fall=1
  meas ac dc_bp_{$name}_db find gainbp at=0.01
  meas ac fc_bp_{$name}_hz when gainbp=0 fall=1
  meas ac fc_lp_{$name}_hz when gainlp=0 fall=1
  wrdata loop_bp_{$name}.txt gainbp 180/pi*cph(loopbp)
  wrdata loop_lp_{$name}.txt gainlp 180/pi*cph(looplp)
  let index = index + 1
end
.endc

.end
