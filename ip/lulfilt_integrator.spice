* lulfilt integrator core

.subckt lulfilt_integrator inp inn outp outn cmsp cmsn cmrp cmrn vg nb vdd vss

* transconductor
xota inp inn outp outn cmsp cmsn cmrp cmrn vg nb vdd vss lulfilt_ota

* integrating capacitors, top plate on the output
* Each plate is four 27.75 um units, drawn interleaved with the other plate's
* units, each within the kit generator's 30 um side.
xcp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ four units give 6.25 pF, which the BP node's gates, junctions and drawn wiring (0.34 pF extracted) bring to 8 pF
xcp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1

.ends lulfilt_integrator
