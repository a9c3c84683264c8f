* lulfilt decade bias mirror

.subckt lulfilt_bias iref code0 code1 code2 nb nbq nbi pb pbuf vdd vss

* Set I_B with the reference finger count. Each finger is one leg unit, so the
* code currents go as 1/nref, and one finger more or less moves them by about 7 %.
.param nref = 15

* Set the Q ratio and the gain correction as PMOS mirror widths against the
* 20 um pb diode. A width of 20.7 um gives nbi 1.031 times nb.
.param wnbq = 18.8
.param wnbi = 19.9

* Mirror the reference into the code legs
xref iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w={0.45*nref} l=20 nf={nref}
+ ad={floor((nref+1)/2)*0.1305} as={floor((nref+2)/2)*0.1305}
+ pd={2*floor((nref+1)/2)*0.74} ps={2*floor((nref+2)/2)*0.74} $ nref leg units carry 10 nA
xleg0 pb iref s0 vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=20 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ one unit, narrow finger for low junction leakage
xleg1 pb iref s1 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=20 nf=10 ad=0.6525 as=0.783 pd=7.4 ps=8.88 $ ten units, shared drains
xleg2 pb iref s2 vss sky130_fd_pr__nfet_01v8_lvt w=45 l=20 nf=100 ad=6.525 as=6.6555 pd=74 ps=75.48 $ hundred units, drain junction 6.5 um2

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
xpnb nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1:1 with pb, 400 um2 for matching
xpnbq nbq pb vdd vdd sky130_fd_pr__pfet_01v8 w={wnbq} l=20 nf=2 ad={wnbq*0.145} as={wnbq*0.29} pd={wnbq+0.58} ps={2*wnbq+1.16} $ width sets the Q ratio
xpnbi nbi pb vdd vdd sky130_fd_pr__pfet_01v8 w={wnbi} l=20 nf=2 ad={wnbi*0.145} as={wnbi*0.29} pd={wnbi+0.58} ps={2*wnbi+1.16} $ width sets the gain correction
xnb nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ tail unit, 480 um2 for 0.25 mV sigma
xnbq nbq nbq vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ tail unit, 480 um2 for 0.25 mV sigma
xnbi nbi nbi vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=10 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ tail unit, 480 um2 for 0.25 mV sigma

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
cnbi nbi vss 5f
cpbuf pbuf vss 3f
cs0 s0 vss 1f
cs1 s1 vss 1f
cs2 s2 vss 1f

.ends
