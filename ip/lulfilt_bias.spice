* lulfilt decade bias mirror

.subckt lulfilt_bias iref code0 code1 code2 nb nbq pb pbuf vdd vss

* Set I_B with the reference finger count. The reference has 25 fingers, drawn
* as three rows of eight and one more. Each finger is one leg unit, so the code
* currents go as 1/25, and one finger more or less moves them by about 4 %.

* Set the Q ratio as the nbq copy's width against the 20 um pb diode
.param wnbq = 19.0

* Mirror the reference into the code legs
xref1 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ 25 leg units carry 10 nA
xref2 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ as xref1
xref3 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ as xref1
xref4 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=20 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 25th unit
xleg0 pb iref s0 vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=20 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ one unit, narrow finger for low junction leakage
xleg1a pb iref s1 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ fourteen units with xleg1b, shared drains; the 2 kHz code trims below the centre of vtune, where THD at 60 mVpp stays under -55 dB
xleg1b pb iref s1 vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=20 nf=6 ad=0.3915 as=0.522 pd=4.44 ps=5.92 $ the other six of leg1's units, sources at both ends
xleg2 pb iref s2 vss sky130_fd_pr__nfet_01v8_lvt w=18.3 l=9 nf=2 ad=2.654 as=5.307 pd=18.88 ps=37.76 $ about 170 units as two 9 um long fingers, whose shared drain leaks a third of what unit fingers would; sets the 20 kHz code about 10 % high for f0_highest

* Switch each leg at its source
xsw0 s0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.2 limit, same in every leg
xsw1 s1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.2 limit, same in every leg
xsw2 s2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.2 limit, 1.5 mV drop at 74 nA

* Pull an off leg's source to vdd. Its source junction and its switch then leak
* from vdd, and only the leg's drain junction still draws on pb.
xup0 s0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, carries leakage only
xup1 s1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, carries leakage only
xup2 s2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, carries leakage only

* Sum the legs into pb
xpb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pb unit, 400 um2 for matching
xpb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pb unit, 400 um2 for matching

* Copy pb into the gate lines
* Every tail but gm2's hangs on nb, so the copies set only the Q ratio, nbq
* against nb. Their gates load pb and nb at the 200 Hz code's 0.4 nA, which
* sets the bias start-up, so they stay at 400 um2 and 480 um2.
xpnb1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with pb
xpnb2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1 with pb
xpnbq1 nbq pb vdd vdd sky130_fd_pr__pfet_01v8 w={wnbq/2} l=20 nf=1 ad={wnbq*0.145} as={wnbq*0.145} pd={wnbq+0.58} ps={wnbq+0.58} $ width sets the Q ratio
xpnbq2 nbq pb vdd vdd sky130_fd_pr__pfet_01v8 w={wnbq/2} l=20 nf=1 ad={wnbq*0.145} as={wnbq*0.145} pd={wnbq+0.58} ps={wnbq+0.58} $ width sets the Q ratio
xnb1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 480 um2 for 0.25 mV sigma
xnb2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 480 um2 for 0.25 mV sigma
xnb3 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 480 um2 for 0.25 mV sigma
xnb4 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 480 um2 for 0.25 mV sigma
xnbq1 nbq nbq vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 480 um2 for 0.25 mV sigma
xnbq2 nbq nbq vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 480 um2 for 0.25 mV sigma
xnbq3 nbq nbq vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 480 um2 for 0.25 mV sigma
xnbq4 nbq nbq vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 480 um2 for 0.25 mV sigma

* Kick pb down at power-up
* The capacitor lifts k with vdd, so xkick pulls pb down and every copy charges
* its line at microamps instead of the 200 Hz code's 0.4 nA. Once nb is up, xdone
* empties k and the kick ends; xhold keeps k at vss in a DC solution.
xck k vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against a few fF to vss lifts k to nearly vdd; bottom plate on vdd
xkick pb k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ still microamps when kicked; L = 8 um rather than 4 um halves the off current that it adds to pb at 70 C
xdone k nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts nanoamps once nb is up, emptying k in tens of microseconds
xhold k vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, its picoamps hold k at vss in a DC solution and take minutes to empty xck

* Bias the buffers from a fixed copy of the reference. The copy runs about 16 %
* above 10 nA at its 1 V drain, so the pbuf diode is widened from the 6 um unit
* until a W=60 L=1 nf=10 source draws 100 nA.
xbufn1 pbuf iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ 1:1 with the reference at every code
xbufn2 pbuf iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ as xbufn1
xbufn3 pbuf iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=20 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ as xbufn1
xbufn4 pbuf iref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=20 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 25th unit, as xref4
xbufp pbuf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=1 nf=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 $ 10 nA per 6 um of buffer source

.ends
