* lulfilt tuned bench pins and loads

.param vdd=1.8 vcm=0.55 incm=0 tune=0 code0=0 code1=1 code2=0 ramp_from=1
.param auto_on=1 clk_duty=0.5 rst_release=150u clk_stop=1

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

* Drive the loop's clock in step with the ADC's track phase, so clk rises as
* tracking starts and falls at the sampling instant. clk_stop holds it low
* from then on, which freezes the controller.
vclkfree clkfree 0 pulse(0 {vdd} {adc_start} {adc_edge} {adc_edge} {clk_duty*adc_period-adc_edge} {adc_period})
bclk clkdrive 0 v=v(clkfree)*(time < {clk_stop})
rclk clkdrive clk 1k
vrst rstdrive 0 pwl(0 0 {rst_release} 0 {rst_release+20n} {vdd})
rrst rstdrive rst_n 1k
vauto autodrive 0 {auto_on*vdd}
rauto autodrive auto 1k

* input through 10 kOhm, offset by incm
vincmp sigmovedp sigp {incm}
vincmn sigmovedn sign {incm}
rinp sigmovedp inp 10k
rinn sigmovedn inn 10k

* filter with its loop
xdut inp inn lpp lpn bpp bpn vtune iref code0 code1 code2 clk rst_n auto lock vdd 0 lulfilt_tuned

* Start the ladder's string near icm. The poly model's resistance falls to
* zero at kilovolts, so an operating point can otherwise settle with the
* string there.
.nodeset v(xdut.thp1)=0.637 v(xdut.thp2)=0.636 v(xdut.stepp1)=0.557 v(xdut.stepp2)=0.553 v(xdut.xladder.mid)=0.55
.nodeset v(xdut.stepn2)=0.547 v(xdut.stepn1)=0.543 v(xdut.thn2)=0.464 v(xdut.thn1)=0.463 v(xdut.xladder.ng)=0.45

* a gate on lock
xlockload lock 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
