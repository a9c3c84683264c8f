* lulfilt Kaiser transconductor

.subckt lulfilt_ota inp inn outp outn cmsp cmsn vcm vg nb pb vdd vss

* pb is not used here, because the CMFB's cmy line sets the load current.

* source followers
xm1a outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ W/L 1.2 keeps 7 Ut of Vds at 200 Hz, ff, 70 C; 120 um2, since a larger gate's Cgs lags Gm and raises Q
xm1b outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ as M1A

* triode degeneration, two series halves
xm2a sa vg sm vss sky130_fd_pr__nfet_01v8_lvt w=44 l=5.5 ad=12.8 as=12.8 pd=88.6 ps=88.6 $ W/L 4 for both halves, weak inversion at the top of vtune; equals the replica
xm2b sm vg sb vss sky130_fd_pr__nfet_01v8_lvt w=44 l=5.5 ad=12.8 as=12.8 pd=88.6 ps=88.6 $ as M2A

* tail sinks
xmta sa nb vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=10 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ unit of nb, 480 um2; W/L 4.8 saturates by 0.1 V at 74 nA
xmtb sb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=10 ad=13.9 as=13.9 pd=96.6 ps=96.6 $ as MTA

* PMOS loads, two units a side
xmla1 outn cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two units carry I_B; W/L 1 keeps these gates small and weakly inverted, which holds the CMFB second pole high
xmla2 outn cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as MLA1
xmlb1 outp cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as MLA1
xmlb2 outp cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as MLA1

* common-mode feedback, differential-difference pairs
xmd1 cmx cmsp dt1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ 120 um2 as M1; larger sense gates spread the BP node's capacitance, and so Q, across the codes
xmd2 cmy vcm dt1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ as MD1
xmd3 cmx cmsn dt2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ as MD1
xmd4 cmy vcm dt2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.5 as=3.5 pd=24.6 ps=24.6 $ as MD1
xmdt1 dt1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=7 as=7 pd=48.6 ps=48.6 $ half of nb's unit, I_B/2 a pair
xmdt2 dt2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=7 as=7 pd=48.6 ps=48.6 $ as MDT1
xmdx cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ balances cmy
xmdy cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load unit; a rise of the outputs lowers its current

* estimated wire loads
cwsa sa vss 5f
cwsb sb vss 5f
cwsm sm vss 3f
cwx cmx vss 5f
cwy cmy vss 10f
cwt1 dt1 vss 3f
cwt2 dt2 vss 3f
cwop outp vss 10f
cwon outn vss 10f

.ends lulfilt_ota
