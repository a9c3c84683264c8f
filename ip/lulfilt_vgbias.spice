* lulfilt Vg tuning bias

.subckt lulfilt_vgbias vtune vg nb pb vdd vss

* replica follower
xmr vdd vtune sr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ copy of M1, so sr sits where the transconductors' sources sit

* diode-connected replica of M2
xm2ra vg vg smr vss sky130_fd_pr__nfet_01v8_lvt w=44 l=5.5 ad=12.8 as=12.8 pd=88.6 ps=88.6 $ copy of M2A, k = 1
xm2rb smr vg sr vss sky130_fd_pr__nfet_01v8_lvt w=44 l=5.5 ad=12.8 as=12.8 pd=88.6 ps=88.6 $ copy of M2B

* replica tail, I_B + I_T
xmtr1 sr nb vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=10 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ I_B, the follower's share
xmtr2 sr nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=7 as=7 pd=48.6 ps=48.6 $ I_T = I_B/2, so r = 2

* replica current I_T
xmit vg pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ half of pb's unit

* estimated wire loads
cwsr sr vss 5f
cwsm smr vss 3f
cwvg vg vss 20f

.ends lulfilt_vgbias
