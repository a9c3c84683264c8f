* lulfilt input common-mode average

.subckt lulfilt_average inp inn icm vss

* Average the input pair in voltage. The common-mode loops take icm as their
* reference, so it must carry no trace of the differential input: a pair of
* reference gates on inp and inn would average it through the exponential and
* put its square into every node's common mode.
* Each resistor is drawn as one serpentine, which extracts as one device.
xavgp inp icm vss sky130_fd_pr__res_xhigh_po_0p35 l=500 $ 2.87 MOhm at tt, so the pair loads the 10 kOhm source by 0.02 to 0.03 dB of LP gain
xavgn inn icm vss sky130_fd_pr__res_xhigh_po_0p35 l=500 $ as XAVGP

* Hold icm against the DDA gates' kick from cmy
xcicm icm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF; without it the BP common-mode margin at ff, 0 C, 20 kHz code falls from 69 to 65 degrees

.ends lulfilt_average
