* lulfilt Kaiser transconductor

.subckt lulfilt_ota inp inn outp outn cmsp cmsn cmrp cmrn vg nb vdd vss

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
* The DDA runs at 3 I_B, so the cmy diode is three load units. The output
* common-mode offset is about 2 n Ut times the diode-to-load current error, and
* three units cut the diode's share of it by 1.7 while the faster cmy pole adds
* margin.
* Drive cmrp and cmrn with a common-mode voltage that carries no differential
* signal. A reference that moves with the differential input moves the pair's
* tail node and couples through the sense gate into the output, which floors
* the low-pass response near -40 dB.
xmd1a cmx cmsp dt1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two 6 um fingers a device, 120 um2 as M1; larger sense gates spread the BP node's capacitance, and so Q, across the codes
xmd1b cmx cmsp dt1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD1A
xmd2a cmy cmrp dt1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD1A, matched with it
xmd2b cmy cmrp dt1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD2A
xmd3a cmx cmsn dt2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD1A
xmd3b cmx cmsn dt2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD1A
xmd4a cmy cmrn dt2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD3A, matched with it
xmd4b cmy cmrn dt2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD4A
xmdt1a dt1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ three tail fingers a pair, 3 I_B/2
xmdt1b dt1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1A
xmdt1c dt1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1A
xmdt2a dt2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1A
xmdt2b dt2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1A
xmdt2c dt2 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1A
xmdx1 cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ balances cmy
xmdx2 cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMDX1
xmdx3 cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMDX1
xmdy1 cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ load unit; a rise of the outputs lowers its current
xmdy2 cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMDY1
xmdy3 cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMDY1

.ends lulfilt_ota
