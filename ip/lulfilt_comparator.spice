* lulfilt window comparator

.subckt lulfilt_comparator inp inn thp thn out compare compareb strobe strobeb pbuf vdd vss

* phases, break before make
* gaz opens the auto-zero switches first, gth then the threshold switches and
* gin closes the input switches last. A preamplifier input that floats before
* its sampling plate leaves the plate switch's charge out of the sample, and
* the integrator's nodes never see a threshold tap.
xgazp1 gazm compare vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic at L = 0.5 um, which leaks far less than the minimum at ff and 70 C
xgazp2 gaz gin gazm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xgazn1 gaz compare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xgazn2 gaz gin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xgdp gazb gaz vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for a few ns between gaz and gth
xgdn gazb gaz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDP
xgthp gth gazb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDP
xgthn gth gazb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGDP
xginp1 ginm compareb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xginp2 gin gth ginm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xginn1 gin compareb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xginn2 gin gth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1

* input switches
* These sit on the reference integrator's 8 pF nodes. A minimum drain keeps
* the off junction near 0.07 pA at 70 C, and a gate held at vss leaves the
* channel no part of it.
xinp inp gin ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drain on inp; L = 0.5 um keeps the off channel far below the junction with 150 mV across
xinn inn gin an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XINP
xthp thp gth ap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XINP
xthn thn gth an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XINP

* sampling capacitors, top plate on the preamplifier
xc1p p1 ap sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF keeps kT/C near 90 uV a side
xc1n n1 an sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ as XC1P

* first stage
xt1 s1 pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3.5 nA from pbuf, so three stages fit 11 nA; at L = 1 the narrow device carries two thirds of the 6/1 unit
xm1p dp1 p1 s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1.8 nA; its offset is stored, so area goes to flicker noise only
xm1n dn1 n1 s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1P
xd1p dp1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load
xd1n dn1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD1P
xx1p dp1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ cross pair at 0.85 of the diode raises the stage's gain; mismatch leaves the pair's loop gain well below 1
xx1n dn1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as XX1P

* first stage auto-zero
xz1p p1 gaz dp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for the least charge on p1
xz1n n1 gaz dn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XZ1P

* coupling capacitors
xc2p p2 dp1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 0.1 pF holds the first stage's output offset
xc2n n2 dn1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ as XC2P

* second stage
xt2 s2 pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XT1
xm2p dp2 p2 s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1P
xm2n dn2 n2 s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1P
xd2p dp2 dp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD1P
xd2n dn2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD1P
xx2p dp2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as XX1P
xx2n dn2 dp2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as XX1P

* second stage auto-zero
xz2p p2 gaz dp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XZ1P
xz2n n2 gaz dn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XZ1P

* coupling capacitors
xc3p p3 dp2 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ as XC2P
xc3n n3 dn2 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ as XC2P

* third stage
* Its gain divides the latch's offset and the second stage's auto-zero residue.
xt3 s3 pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XT1
xm3p dp3 p3 s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1P
xm3n dn3 n3 s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1P
xd3p dp3 dp3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD1P
xd3n dn3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XD1P
xx3p dp3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as XX1P
xx3n dn3 dp3 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as XX1P

* third stage auto-zero
xz3p p3 gaz dp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XZ1P
xz3n n3 gaz dn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XZ1P

* latch, PMOS input, reset low while strobe is low
* The latch runs on 10 nA from pbuf, so it regenerates in a few hundred ns
* from the preamplifier's level instead of deciding on the edge of strobe.
xls lc pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the 6/1 pbuf unit, 10 nA while strobe is high
xlt lt strobeb lc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xlip li dp3 lt vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 a side; its offset is divided by the gain of three stages
xlin lj dn3 lt vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XLIP
xlpp hi lo li vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ regeneration
xlpn lo hi lj vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XLPP
xlnp hi lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regeneration
xlnn lo hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XLNP
xlrh hi strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xlrl lo strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xlri li strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
xlrj lj strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset

* hold the decision
* A NOR latch keeps out through the latch's reset, so out stays valid past
* the edge on which strobe falls and the controller samples.
xqp1 qm hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xqp2 qb q qm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xqn1 qb hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xqn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xrp1 rm lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xrp2 q qb rm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xrn1 q lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1
xrn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XGAZP1

* output
xop out qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edges of a few ns into 20 fF
xon out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XOP

* estimated wire loads
cwap ap vss 5f
cwan an vss 5f
cwp1 p1 vss 2f
cwn1 n1 vss 2f
cwdp1 dp1 vss 3f
cwdn1 dn1 vss 3f
cwp2 p2 vss 2f
cwn2 n2 vss 2f
cwdp2 dp2 vss 3f
cwdn2 dn2 vss 3f
cwp3 p3 vss 2f
cwn3 n3 vss 2f
cwdp3 dp3 vss 3f
cwdn3 dn3 vss 3f
cwgaz gaz vss 5f
cwgin gin vss 5f
cwgth gth vss 5f

.ends lulfilt_comparator
