* lulfilt bench fixture

.include ../ip/lulfilt_ota.spice
.include ../ip/lulfilt_integrator.spice
.include ../ip/lulfilt_bias.spice
.include ../ip/lulfilt_vgbias.spice
.include ../ip/lulfilt_buffer.spice
.include ../ip/lulfilt.spice
.include adc_load.spice

.param vdd=1.8 vcm=0.55 tune=0 code0=0 code1=1 code2=0 ramp_from=1

* supply, references and pins
vdd vdd 0 pwl(0 {ramp_from*vdd} 10u {vdd})
vcmsrc vcmdrive 0 {vcm}
rcm vcmdrive vcm 10k
iref 0 iref 10n
vtune tunedrive 0 {vcm+tune}
rtune tunedrive vtune 10k
rcode0 code0drive code0 1k
rcode1 code1drive code1 1k
rcode2 code2drive code2 1k

* input through 10 kOhm
rinp sigp inp 10k
rinn sign inn 10k

* filter
xdut inp inn lpp lpn bpp bpn vcm vtune iref code0 code1 code2 vdd 0 lulfilt

* ADC on every output
xclock track trackb reset 0 adc_clock
xadclpp lpp track trackb reset vdd 0 adc_load
xadclpn lpn track trackb reset vdd 0 adc_load
xadcbpp bpp track trackb reset vdd 0 adc_load
xadcbpn bpn track trackb reset vdd 0 adc_load
