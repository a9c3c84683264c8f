* lulfilt packet pump and auto mux

.subckt lulfilt_pump vtune_int icm thp1 thn1 vtune_pin vtune_filter auto autob up upb dn dnb share shareb size0 size0b size1 size1b size2 size2b size3 size3b size4 size4b size5 size5b size6 size6b clear clearb vdd vss

* hold capacitor, top plate on vtune_int
xch1 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ten 1.82 pF units give 18.2 pF; with balanced junctions, 70 C leakage moves it well under 0.1 mV in 10.2 ms
xch2 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1
xch3 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1
xch4 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1
xch5 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1
xch6 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1
xch7 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1
xch8 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1
xch9 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1
xch10 vtune_int icm sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as XCH1

* share phases, break before make
* shc releases the top plate first and shcb the bottom plate after it, so the
* bottom plate's switch charge cannot reach the top plate's sample. shs steps
* the bottom plate and shsg joins the top plate to the hold node. At the end of
* share shsg opens first, so the hold node closes before either plate moves.
xshd1p shd1 share vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel delays shs behind shsg at the end of share
xshd1n shd1 share vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHD1P
xshcp1 shcm share vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic at L = 0.5 um, which leaks far less than the minimum at ff and 70 C
xshcp2 shc shs shcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshcn1 shc share vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshcn2 shc shs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshcdp shcd shc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHD1P
xshcdn shcd shc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHD1P
xshcbp shcb shcd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHD1P
xshcbn shcb shcd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHD1P
xshsp1 shsm shd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsp2 shs shcb shsm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsn1 shs shd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsn2 shs shcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1

* share switch gate, only for a packet
xnudp1 nudm up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xnudp2 nud dn nudm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xnudn1 nud up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xnudn2 nud dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsip shsi shs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsin shsi shs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsgp1 shsgm1 shareb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsgp2 shsgm2 shsi shsgm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsgp3 shsg nud shsgm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsgn1 shsg shareb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsgn2 shsg shsi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsgn3 shsg nud vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsbp shsgb shsg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xshsbn shsgb shsg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1

* packet direction
* ra is the plate reference of the charge and the step target of the share, rb
* the other plate's charge reference. An up packet charges across thp1 less thn1
* and steps the bottom plate by the same, so 2.25 times the tap's 75 mV reaches
* the hold node less the hold node's own level. With no packet both rest on
* icm, and so does the bus.
xraup ra up thp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch; the ladder tap has tens of us to settle it
xradn ra dn thn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRAUP
xrbup rb up thn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRAUP
xrbdn rb dn thp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRAUP
xraidle ra nud icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRAUP
xrbidle rb nud icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRAUP
xbusidle bus nud icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRAUP; a floating bus would sink to where the share switch leaks at 70 C

* share switch
* The complementary pair and its dummies leave balanced n and p junctions on
* vtune_int, whose leakage at 70 C nearly cancels. Each dummy has half its
* switch's gate area and takes back the half of the channel charge that the
* switch leaves on vtune_int as it opens.
xsharen bus shsg vtune_int vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, twice the dummy's length
xsharep bus shsgb vtune_int vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHAREN
xdummyn vtune_int shsgb vtune_int vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XSHAREN, driven the other way
xdummyp vtune_int shsg vtune_int vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XSHAREP, driven the other way

* group 0 switches
xra0 n0 size0 ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only the selected group's switches load the taps
xrb0 p0 size0 rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xac0 a0 shc n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its charge on the top plate is part of the packet
xbc0 b0 shcb p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xbs0 b0 shs n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steps the bottom plate onto the top plate's reference
xax0 a0 size0 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drain on the bus, whose charge joins every packet
xai0 a0 size0b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ an idle group rests on icm
xbi0 b0 size0b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0

* group 1 switches
xra1 n1 size1 ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xrb1 p1 size1 rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xac1 a1 shc n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAC0
xbc1 b1 shcb p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBC0
xbs1 b1 shs n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBS0
xax1 a1 size1 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAX0
xai1 a1 size1b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0
xbi1 b1 size1b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0

* group 2 switches
xra2 n2 size2 ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xrb2 p2 size2 rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xac2 a2 shc n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAC0
xbc2 b2 shcb p2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBC0
xbs2 b2 shs n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBS0
xax2 a2 size2 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAX0
xai2 a2 size2b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0
xbi2 b2 size2b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0

* group 3 switches
xra3 n3 size3 ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xrb3 p3 size3 rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xac3 a3 shc n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAC0
xbc3 b3 shcb p3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBC0
xbs3 b3 shs n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBS0
xax3 a3 size3 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAX0
xai3 a3 size3b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0
xbi3 b3 size3b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0

* group 4 switches
xra4 n4 size4 ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xrb4 p4 size4 rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xac4 a4 shc n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAC0
xbc4 b4 shcb p4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBC0
xbs4 b4 shs n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBS0
xax4 a4 size4 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAX0
xai4 a4 size4b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0
xbi4 b4 size4b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0

* group 5 switches
xra5 n5 size5 ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xrb5 p5 size5 rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xac5 a5 shc n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAC0
xbc5 b5 shcb p5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBC0
xbs5 b5 shs n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBS0
xax5 a5 size5 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAX0
xai5 a5 size5b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0
xbi5 b5 size5b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0

* group 6 switches
xra6 n6 size6 ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xrb6 p6 size6 rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XRA0
xac6 a6 shc n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAC0
xbc6 b6 shcb p6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBC0
xbs6 b6 shs n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XBS0
xax6 a6 size6 bus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAX0
xai6 a6 size6b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0
xbi6 b6 size6b icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XAI0

* packet capacitors, typed out by scripts/pump_units.tcl
* group 0, 1 unit
xu0_1 a0 b0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF unit; with the bus, one unit moves the hold node about 0.2 mV
* group 1, 2 units
xu1_1 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu1_2 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
* group 2, 4 units
xu2_1 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu2_2 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu2_3 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu2_4 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
* group 3, 8 units
xu3_1 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu3_2 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu3_3 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu3_4 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu3_5 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu3_6 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu3_7 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu3_8 a3 b3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
* group 4, 16 units
xu4_1 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_2 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_3 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_4 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_5 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_6 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_7 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_8 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_9 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_10 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_11 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_12 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_13 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_14 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_15 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu4_16 a4 b4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
* group 5, 32 units
xu5_1 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_2 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_3 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_4 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_5 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_6 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_7 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_8 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_9 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_10 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_11 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_12 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_13 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_14 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_15 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_16 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_17 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_18 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_19 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_20 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_21 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_22 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_23 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_24 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_25 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_26 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_27 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_28 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_29 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_30 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_31 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu5_32 a5 b5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
* group 6, 64 units
xu6_1 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_2 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_3 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_4 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_5 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_6 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_7 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_8 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_9 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_10 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_11 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_12 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_13 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_14 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_15 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_16 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_17 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_18 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_19 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_20 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_21 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_22 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_23 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_24 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_25 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_26 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_27 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_28 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_29 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_30 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_31 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_32 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_33 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_34 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_35 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_36 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_37 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_38 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_39 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_40 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_41 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_42 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_43 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_44 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_45 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_46 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_47 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_48 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_49 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_50 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_51 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_52 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_53 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_54 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_55 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_56 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_57 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_58 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_59 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_60 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_61 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_62 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_63 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1
xu6_64 a6 b6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ as XU0_1

* clear
xclearn vtune_int clear icm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drain on vtune_int
xclearp vtune_int clearb icm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its p junction balances XCLEARN's n junction on vtune_int

* auto mux phases, break before make
xaintp1 aintm autob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xaintp2 aint apin aintm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xaintn1 aint autob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xaintn2 aint apin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xapinp1 apinm auto vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xapinp2 apin aint apinm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xapinn1 apin auto vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xapinn2 apin aint vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xaintbp aintb aint vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xaintbn aintb aint vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xapinbp apinb apin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1
xapinbn apinb apin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSHCP1

* auto mux
xmuxin vtune_filter aint vtune_int vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drain on vtune_int and on vtune_filter, which joins the hold node while auto is high
xmuxip vtune_filter aintb vtune_int vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCLEARP
xmuxpn vtune_filter apin vtune_pin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drain on vtune_filter
xmuxpp vtune_filter apinb vtune_pin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XCLEARP

* estimated wire loads
cwbus bus vss 2f
cwa0 a0 vss 1f
cwa1 a1 vss 1f
cwa2 a2 vss 2f
cwa3 a3 vss 3f
cwa4 a4 vss 5f
cwa5 a5 vss 8f
cwa6 a6 vss 15f
cwhold vtune_int vss 20f
cwfilter vtune_filter vss 20f
cwra ra vss 20f
cwrb rb vss 20f
cwshs shs vss 20f
cwshc shc vss 20f
cwshcb shcb vss 20f

.ends lulfilt_pump
