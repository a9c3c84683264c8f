* lulfilt Kaiser transconductor

.subckt lulfilt_ota inp inn outp outn cmsp cmsn vcm vg nb vdd vss

* Each device is written finger by finger, exactly as the layout draws it, because
* the kit's models are binned by finger width (nfet_01v8_lvt changes bin at 7 um).
* The drawn cell carries its own wiring capacitance, so no wire load is written here.

* source followers, ABBA
xm1a1 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two 6 um fingers give W/L 1.2, which keeps 7 Ut of Vds at 200 Hz, ff, 70 C; 120 um2, since a larger gate's Cgs lags Gm and raises Q
xm1a2 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1A1
xm1b1 outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1A1
xm1b2 outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1A1

* triode degeneration, two series halves, ABBA
xm2a1 sa vg sm vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ two 22 um fingers a half, W/L 4 for both halves, weak inversion at the top of vtune; equals the replica
xm2a2 sa vg sm vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XM2A1
xm2b1 sm vg sb vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XM2A1
xm2b2 sm vg sb vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XM2A1

* tail sinks, ABBA
xmta1 sa nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two 24 um fingers make the nb unit, 480 um2; W/L 4.8 saturates by 0.1 V at 74 nA
xmta2 sa nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMTA1
xmtb1 sb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMTA1
xmtb2 sb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMTA1

* PMOS loads, two units a side
xmla1 outn cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two units carry I_B; W/L 1 keeps these gates small and weakly inverted, which holds the CMFB second pole high
xmla2 outn cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMLA1
xmlb1 outp cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMLA1
xmlb2 outp cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMLA1

* common-mode feedback, differential-difference pairs
xmd1 cmx cmsp dt1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 12 um finger, 120 um2 as M1; larger sense gates spread the BP node's capacitance, and so Q, across the codes
xmd2 cmy vcm dt1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMD1
xmd3 cmx cmsn dt2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMD1
xmd4 cmy vcm dt2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMD1
xmdt1 dt1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ one 24 um finger, half of nb's unit, I_B/2 a pair
xmdt2 dt2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1
xmdx cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ balances cmy
xmdy cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load unit; a rise of the outputs lowers its current

.ends lulfilt_ota
