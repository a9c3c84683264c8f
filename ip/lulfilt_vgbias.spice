* lulfilt Vg tuning bias

.subckt lulfilt_vgbias vtune vg nb pb vdd vss

* Each replica device is split into the fingers of its transconductor counterpart, so that
* it falls in the same model bin. The drawn cell carries its own wiring capacitance.

* replica follower
xmr1 vdd vtune sr vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of M1's two fingers, so sr sits where the transconductors' sources sit
xmr2 vdd vtune sr vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMR1

* diode-connected replica of M2
xm2ra1 vg vg smr vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ copy of M2A's fingers, k = 1
xm2ra2 vg vg smr vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XM2RA1
xm2rb1 smr vg sr vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ copy of M2B's fingers
xm2rb2 smr vg sr vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XM2RB1

* replica tail, I_B + I_T
xmtr1 sr nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ I_B in two tail fingers, the follower's share
xmtr2 sr nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMTR1
xmtr3 sr nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ I_T = I_B/2, so r = 2

* replica current I_T
xmit vg pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of pb's unit

.ends lulfilt_vgbias
