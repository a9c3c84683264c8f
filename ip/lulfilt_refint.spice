* lulfilt reference integrator

.subckt lulfilt_refint stepp1 stepn1 stepp2 stepn2 icm outp outn nb vg rst_int rst_intb hold holdb chop chopb half halfb vdd vss

* The signal path is lulfilt_ota finger for finger, in the same model bins and at
* the same current density, so its Gm tracks one filter transconductor to mismatch.

* step select
xhp1 selp halfb stepp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives only the followers' gates, behind megaohm taps, so its own resistance does not count
xhp2 selp half stepp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHP1
xhn1 seln halfb stepn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHP1
xhn2 seln half stepn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHP1

* input chopper
xicp1 gp chopb selp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHP1
xicp2 gp chop seln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHP1
xicn1 gn chopb seln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHP1
xicn2 gn chop selp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XHP1

* source followers, ABBA
xm1a1 on gp sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as lulfilt_ota XM1A1
xm1a2 on gp sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1A1
xm1b1 op gn sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1A1
xm1b2 op gn sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM1A1

* triode degeneration, two series halves, ABBA
xm2a1 sa vg sm vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as lulfilt_ota XM2A1
xm2a2 sa vg sm vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XM2A1
xm2b1 sm vg sb vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XM2A1
xm2b2 sm vg sb vss sky130_fd_pr__nfet_01v8_lvt w=22 l=5.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ as XM2A1

* tail sinks, ABBA
xmta1 sa nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as lulfilt_ota XMTA1
xmta2 sa nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMTA1
xmtb1 sb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMTA1
xmtb2 sb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMTA1

* PMOS loads, two units a side
xmla1 on cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as lulfilt_ota XMLA1
xmla2 on cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMLA1
xmlb1 op cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMLA1
xmlb2 op cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMLA1

* common-mode feedback at I_B/2
* Sense on the capacitor side of the output chopper. The transconductor side
* carries only tens of fF while hold is high, and a loop closed there would
* cross over far above the cmy pole.
xmd1 cmx outp dt1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the filter's pair; the offset only moves the followers' drain voltage
xmd2 cmy icm dt1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD1
xmd3 cmx outn dt2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD1
xmd4 cmy icm dt2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMD1
xmdt1a dt1 nb dt1m vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two tail fingers in series carry I_B/4
xmdt1b dt1m nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1A
xmdt2a dt2 nb dt2m vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1A
xmdt2b dt2m nb vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMDT1A
xmdx1 cmx cmx cmxm vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ balances cmy
xmdx2 cmxm cmx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMDX1
xmdy1 cmy cmy cmym vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two load units in series make a half unit, so the loads mirror I_B/4 into I_B a side
xmdy2 cmym cmy vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XMDY1

* output chopper, open while hold is high
* Both polarities pass through one hold switch a side, so the capacitor side of
* every path sees the same junctions in either chopper state.
xohp op holdb oph vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries nA into 8 pF; minimum junctions leak 0.14 pA at ff, 70 C, and its 2 fC of channel charge lands alike on both sides
xohn on holdb onh vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XOHP
xocp1 oph chopb outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XOHP
xocp2 oph chop outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XOHP
xocn1 onh chopb outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XOHP
xocn2 onh chop outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XOHP

* Short the transconductor's outputs while they are cut off
* Without it they part to the rails during hold, and the recovery in the reset
* that follows lowers K by 0.2 % at the 2 kHz code and 0.4 % at 20 kHz.
xpark op hold on vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XOHP

* reset across the pair
xreset outp rst_int outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ its channel charge splits evenly, so it lands as common mode

* integrating capacitors, the filter's pair
xcp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as lulfilt_integrator XCP1
xcp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1
xcn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75 $ as XCP1

* make-up capacitors
* The filter's node is about 80 % MIM and 20 % gates, junctions and wiring, and
* only the MIM part follows the cap corner. The make-up keeps the same split, so
* the copy's node tracks the filter's over corners and not only at tt.
xcmp outp vss sky130_fd_pr__cap_mim_m3_1 w=14.17 l=14.17 $ 0.41 pF brings the MIM part to that of the filter's mean node
xcmn outn vss sky130_fd_pr__cap_mim_m3_1 w=14.17 l=14.17 $ as XCMP
xcgp1 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.35 l=10 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ inverted gate on vdd, 0.7 pF, with no junction on the node; the pair brings the rest to the filter's mean of 8.23 pF
xcgp2 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.35 l=10 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ as XCGP1
xcgn1 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.35 l=10 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ as XCGP1
xcgn2 vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.35 l=10 ad=2.7115 as=2.7115 pd=19.28 ps=19.28 $ as XCGP1

* estimated wire loads
xwsa sa vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5 fF
xwsb sb vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5 fF
xwsm sm vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 3 fF
xwcx cmx vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5 fF
xwcy cmy vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, the load gates' bus
xwop op vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF
xwon on vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF
xwgp gp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF from the ladder taps
xwgn gn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF
xwoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ 17 fF to the capacitor pair and the comparators
xwoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ 17 fF

.ends lulfilt_refint
