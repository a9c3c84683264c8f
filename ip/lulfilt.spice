* lulfilt gm-C biquad

.subckt lulfilt inp inn lpp lpn bpp bpn vtune iref code0 code1 code2 vdd vss nb vg pbuf

* bias
xbias iref code0 code1 code2 nb nbq pb pbuf vdd vss lulfilt_bias
xvg vtune vg nb pb vdd vss lulfilt_vgbias

* Every common-mode loop takes the input's average as its reference, so both
* nodes follow the driver's common mode and the LP gain and Q do not.
xavg inp inn icm vss lulfilt_average

* input transconductor, BP node
xgm1 inp inn bp_p bp_n bp_p bp_n icm icm vg nb vdd vss lulfilt_ota

* damping transconductor, inputs crossed
xgm2 bp_n bp_p bp_p bp_n bp_p bp_n icm icm vg nbq vdd vss lulfilt_ota

* LP to BP integrator, inputs crossed
xint4 lp_n lp_p bp_p bp_n bp_p bp_n icm icm vg nb vdd vss lulfilt_integrator

* BP to LP integrator
xint3 bp_p bp_n lp_p lp_n lp_p lp_n icm icm vg nb vdd vss lulfilt_integrator

* LP node make-up capacitors
xclp lp_p vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pF brings the LP node to the BP node's total, since the drawn integrator is sized for BP
xcln lp_n vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ as XCLP

* output buffers
xbuflp lp_p lp_n lpp lpn pbuf vdd vss lulfilt_buffer
xbufbp bp_p bp_n bpp bpn pbuf vdd vss lulfilt_buffer

.ends lulfilt
