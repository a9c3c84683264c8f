* lulfilt reference ladder

.subckt lulfilt_ladder icm stepp1 stepn1 stepp2 stepn2 thp1 thn1 thp2 thn2 pbuf vdd vss

* Segment lengths, in um
* A quarter step is 134.31 um, so dV is about 12 mV. The threshold pair sits at
* K (1 -/+ w) dV with K = 11.95 and w = 0.35 %. The half step is lifted by 4.84 %
* because the 20 kHz code integrates dV/2 with the same K dV at its end, which
* doubles its share of the integrator's finite-gain loss.
.param lh = 140.81 lr = 127.81 la = 2930.2 lw = 22.47

* string current from pbuf
xsrc1 src1 pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four 10 nA units in series give 2.5 nA at every code; 48 MOhm of string holds K's mismatch near 0.25 % sigma
xsrc2 src2 pbuf src1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSRC1
xsrc3 src3 pbuf src2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSRC1
xsrc4 thp1 pbuf src3 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XSRC1

* string, one serpentine a segment
* The poly model's resistance falls to zero at kilovolts, so an operating point
* can settle with the string there. Give the taps a .nodeset near icm and the
* servo's output ng one near 0.45 V in every deck.
xrwp thp1 thp2 vss sky130_fd_pr__res_xhigh_po_0p35 l={lw} $ window, 4 K w quarter steps
xrap thp2 stepp1 vss sky130_fd_pr__res_xhigh_po_0p35 l={la} $ 2 K (1 - w) - 2 quarter steps
xrup1 stepp1 stepp2 vss sky130_fd_pr__res_xhigh_po_0p35 l={lr} $ quarter step less the half step's lift
xrup2 stepp2 mid vss sky130_fd_pr__res_xhigh_po_0p35 l={lh} $ quarter step lifted by 4.84 %
xrun2 mid stepn2 vss sky130_fd_pr__res_xhigh_po_0p35 l={lh} $ as XRUP2
xrun1 stepn2 stepn1 vss sky130_fd_pr__res_xhigh_po_0p35 l={lr} $ as XRUP1
xran stepn1 thn2 vss sky130_fd_pr__res_xhigh_po_0p35 l={la} $ as XRAP
xrwn thn2 thn1 vss sky130_fd_pr__res_xhigh_po_0p35 l={lw} $ as XRWP

* string sink, driven by the servo
xsink1 thn1 ng vss vss sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ W/L 4.5 at the string's 2.5 nA matches the mirror's density at 0.6 nA, so the servo's output rests at the mirror diode's voltage; L = 8 um keeps the gate, which loads the servo's output, small
xsink2 thn1 ng vss vss sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as XSINK1

* servo tail
xtail1 tail1 pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ eight 10 nA units in series give 1.25 nA, which keeps the pair's gm and so the crossover low
xtail2 tail2 pbuf tail1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XTAIL1
xtail3 tail3 pbuf tail2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XTAIL1
xtail4 tail4 pbuf tail3 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XTAIL1
xtail5 tail5 pbuf tail4 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XTAIL1
xtail6 tail6 pbuf tail5 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XTAIL1
xtail7 tail7 pbuf tail6 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XTAIL1
xtail8 tail pbuf tail7 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XTAIL1

* servo pair, the string's centre against icm
* Every mV of centre offset moves the copy's Gm by about 1.5 %, as the filter's
* node offsets do, so the pair and its mirror are large.
xpm1 dm mid tail vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1600 um2 a side
xpm2 dm mid tail vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XPM1
xpr1 ng icm tail vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XPM1
xpr2 ng icm tail vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as XPM1

* servo mirror
xnd1 dm dm vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ regular Vt matches 1.6 times better than low Vt; 400 um2 a side
xnd2 dm dm vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XND1
xno1 ng dm vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XND1
xno2 ng dm vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XND1

* Miller compensation around the sink
xcc1 thn1 ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four units, 7.3 pF, cross over below the mirror pole, the sink's pole and the string's own RC corner
xcc2 thn1 ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCC1
xcc3 thn1 ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCC1
xcc4 thn1 ng sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCC1

.ends lulfilt_ladder
