* lulfilt output buffer

.subckt lulfilt_buffer inp inn outp outn pbuf vdd vss

* Follow the filter nodes
xfollowp vss inp outp outp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16 holds source-gate near 0.80 V at 100 nA for the source's headroom, and 4 um2 of gate keeps the reset kick small
xfollown vss inn outn outn sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16 holds source-gate near 0.80 V at 100 nA for the source's headroom, and 4 um2 of gate keeps the reset kick small

* Source 100 nA into each follower
xsourcep outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ ten fingers of the 6/1 pbuf unit, W/L 60 keeps it in weak inversion and saturated with 0.19 V at ss 0 C 1.62 V
xsourcen outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ ten fingers of the 6/1 pbuf unit, W/L 60 keeps it in weak inversion and saturated with 0.19 V at ss 0 C 1.62 V

* Add wire loads
* Each output load holds about 4 fF of follower n-well, because the kit has no
* n-well to substrate diode model to carry it.
cwireoutp outp vss 8f
cwireoutn outn vss 8f
cwireinp inp vss 2f
cwireinn inn vss 2f
cwirepbuf pbuf vss 4f

.ends lulfilt_buffer
