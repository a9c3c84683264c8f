* lulfilt integrator core

.subckt lulfilt_integrator inp inn outp outn cmsp cmsn vcm vg nb pb vdd vss

* transconductor
xota inp inn outp outn cmsp cmsn vcm vg nb pb vdd vss lulfilt_ota

* integrating capacitors, top plate on the output
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ 6.5 pF, which the BP node's gates and junctions bring to 8 pF
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ as XCP

.ends lulfilt_integrator
