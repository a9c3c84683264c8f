* lulfilt bench fixture

.include ../ip/lulfilt_ota.spice
.include ../ip/lulfilt_integrator.spice
.include ../ip/lulfilt_bias.spice
.include ../ip/lulfilt_vgbias.spice
.include ../ip/lulfilt_buffer.spice
.include ../ip/lulfilt_average.spice
.include ../ip/lulfilt.spice
.include adc_load.spice

.param vdd=1.8 vcm=0.55 incm=0 tune=0 code0=0 code1=1 code2=0 ramp_from=1

* supply, references and pins
* vcm is the driver's common mode, to which vtune is referred. incm moves the
* input's common mode against it, as a driver's offset would.
vdd vdd 0 pwl(0 {ramp_from*vdd} 10u {vdd})
iref 0 iref 10n
vtune tunedrive 0 {vcm+tune}
rtune tunedrive vtune 10k
rcode0 code0drive code0 1k
rcode1 code1drive code1 1k
rcode2 code2drive code2 1k

* input through 10 kOhm, offset by incm
vincmp sigmovedp sigp {incm}
vincmn sigmovedn sign {incm}
rinp sigmovedp inp 10k
rinn sigmovedn inn 10k

* filter
xdut inp inn lpp lpn bpp bpn vtune iref code0 code1 code2 vdd 0 nb vg pbuf lulfilt

* ADC on every output
xclock track trackb reset 0 adc_clock
xadclpp lpp track trackb reset vdd 0 adc_load
xadclpn lpn track trackb reset vdd 0 adc_load
xadcbpp bpp track trackb reset vdd 0 adc_load
xadcbpn bpn track trackb reset vdd 0 adc_load
