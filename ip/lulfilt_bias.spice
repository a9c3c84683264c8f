* lulfilt decade bias mirror

.subckt lulfilt_bias iref code0 code1 code2 nb nbq pb pbuf vdd vss

* Set I_B with the reference finger count. Each finger is one leg unit, so the
* code currents go as 1/nref, and one finger more or less moves them by about 4 %.
.param nref = 25

* Set the Q ratio as the nbq copy's width against the 20 um pb diode
.param wnbq = 19.0

* Mirror the reference into the code legs
xref iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w={0.45*nref} l=20 nf={nref}
+ ad={floor((nref+1)/2)*0.1305} as={floor((nref+2)/2)*0.1305}
+ pd={2*floor((nref+1)/2)*0.74} ps={2*floor((nref+2)/2)*0.74} $ nref leg units carry 10 nA
xleg0 pb iref s0 vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=20 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ one unit, narrow finger for low junction leakage
xleg1 pb iref s1 vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=20 nf=14 ad=0.9135 as=0.9135 pd=10.36 ps=10.36 $ fourteen units, shared drains; the 2 kHz code trims below the centre of vtune, where THD at 60 mVpp stays under -55 dB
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
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ pb unit, 400 um2 for matching

* Copy pb into the gate lines
* Every tail but gm2's hangs on nb, so the copies set only the Q ratio, nbq
* against nb. Their gates load pb and nb at the 200 Hz code's 0.4 nA, which
* sets the bias start-up, so they stay at 400 um2 and 480 um2.
xpnb nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1:1 with pb
xpnbq nbq pb vdd vdd sky130_fd_pr__pfet_01v8 w={wnbq} l=20 nf=2 ad={wnbq*0.145} as={wnbq*0.29} pd={wnbq+0.58} ps={2*wnbq+1.16} $ width sets the Q ratio
xnb nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ tail unit, 480 um2 for 0.25 mV sigma
xnbq nbq nbq vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ tail unit, 480 um2 for 0.25 mV sigma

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
xbufn pbuf iref vss vss sky130_fd_pr__nfet_01v8_lvt w={0.45*nref} l=20 nf={nref}
+ ad={floor((nref+1)/2)*0.1305} as={floor((nref+2)/2)*0.1305}
+ pd={2*floor((nref+1)/2)*0.74} ps={2*floor((nref+2)/2)*0.74} $ 1:1 with the reference at every code
xbufp pbuf pbuf vdd vdd sky130_fd_pr__pfet_01v8 w=7.4 l=1 nf=1 ad=2.146 as=2.146 pd=15.38 ps=15.38 $ 10 nA per 6 um of buffer source

* Add wire loads
cref iref vss 5f
cpb pb vss 5f
cnb nb vss 5f
cnbq nbq vss 5f
cpbuf pbuf vss 3f
ck k vss 2f
cs0 s0 vss 1f
cs1 s1 vss 1f
cs2 s2 vss 1f

.ends
