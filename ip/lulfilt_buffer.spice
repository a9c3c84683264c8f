* lulfilt output buffer

.subckt lulfilt_buffer inp inn outp outn pbuf vdd vss

* Follow the filter nodes
xfollowp vss inp outp outp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16 holds source-gate near 0.80 V at 100 nA for the source's headroom, and 4 um2 of gate keeps the reset kick small
xfollown vss inn outn outn sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 16 holds source-gate near 0.80 V at 100 nA for the source's headroom, and 4 um2 of gate keeps the reset kick small

* Source 100 nA into each follower. Each source is written finger by finger,
* exactly as the layout draws it, with the two interdigitated in one n-well.
xsourcep1 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ten fingers of the 6/1 pbuf unit, W/L 60 keeps it in weak inversion and saturated with 0.19 V at ss 0 C 1.62 V
xsourcep2 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcep3 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcep4 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcep5 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcep6 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcep7 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcep8 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcep9 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcep10 outp pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEP1
xsourcen1 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ten fingers of the 6/1 pbuf unit, W/L 60 keeps it in weak inversion and saturated with 0.19 V at ss 0 C 1.62 V
xsourcen2 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1
xsourcen3 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1
xsourcen4 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1
xsourcen5 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1
xsourcen6 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1
xsourcen7 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1
xsourcen8 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1
xsourcen9 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1
xsourcen10 outn pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSOURCEN1

.ends lulfilt_buffer
