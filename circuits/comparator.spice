* ----------------------------------------------------------------------------
* comparator.spice  threshold comparator with hysteresis and offset trim
* ----------------------------------------------------------------------------
* `hit` is high while `sh` is below `th`. Every current is mirrored from the
* channel's nbias diode (w=4 l=2, 5 uA). Two of those fingers in series give
* the 2.5 uA branches. The signal nets carry 2 fF of estimated wiring. The
* trim code is offset binary on trim4 (MSB) to trim0. Code 16 adds no
* current, and each code above it deepens the trip point by one LSB.

.subckt comparator vdd vss th sh hit nbias trim0 trim1 trim2 trim3 trim4

* ------------------------------------------------------------------ bias
xmref1    pbias nbias stack_ref vss sky130_fd_pr__nfet_01v8 w=4 l=2   nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ two fingers in series, 2.5 uA
xmref2    stack_ref nbias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2   nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpref    pbias pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=1    nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ the finger the tail repeats
xmtail1   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=1    nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ two reference fingers, 5 uA tail
xmtail2   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=1    nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------ preamplifier
xmsh      amp_sh sh   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=24   l=1    nf=2
+ ad=6.96 as=6.96 pd=49.2 ps=49.2                          $ 24 um2 for offset, weakly inverted
xmth      amp_th th   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=24   l=1    nf=2
+ ad=6.96 as=6.96 pd=49.2 ps=49.2                          $ 24 um2 for offset, weakly inverted

* Diode loads with a half-size cross-coupled pair raise the gain and
* keep the load V_GS low enough for the 0.45 V tap.
xmdsh1    amp_sh amp_sh vss vss   sky130_fd_pr__nfet_01v8     w=1    l=3    nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ long unit for matching
xmdsh2    amp_sh amp_sh vss vss   sky130_fd_pr__nfet_01v8     w=1    l=3    nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdth1    amp_th amp_th vss vss   sky130_fd_pr__nfet_01v8     w=1    l=3    nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdth2    amp_th amp_th vss vss   sky130_fd_pr__nfet_01v8     w=1    l=3    nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxsh     amp_sh amp_th vss vss   sky130_fd_pr__nfet_01v8     w=1    l=3    nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ one unit against two, gain without latching
xmxth     amp_th amp_sh vss vss   sky130_fd_pr__nfet_01v8     w=1    l=3    nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------ offset trim
* Bits 0 to 3 add current into amp_th, as a lower th would, so a higher
* code deepens the trip point. A low trim4 draws 16 LSB out of amp_th
* through an NMOS mirror. Every bit is built from one PMOS unit of 4 LSB:
* four and two units in series make bits 0 and 1, and one, two and four in
* parallel make bits 2, 3 and 4. A single longer device would fall in
* another of the kit's length bins (the unit sits in 4 to 8 um) and lose
* the ratio. A unit's 26.6 um2 gives sigma(V_T) 1.14 mV and, at a g_m/I of
* about 14, 1.6 % of its current. With the mirror's 0.7 %, the 15 to 16
* step spreads by 0.20 LSB. The mirror's output is 1.5 % wider than its
* diode, which lifts that step by 0.24 LSB, because on the nominal channel
* every carry comes out about 0.1 LSB short. A missing code then lies
* about 5 sigma away instead of 4.
xmtr0a    tr0a  pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18                          $ 4 LSB a unit, long for matching
xmtr0b    tr0b  pbias tr0a  vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr0c    tr0c  pbias tr0b  vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr0d    tr0   pbias tr0c  vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18                          $ four in series, 1 LSB
xmtr1a    tr1a  pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr1b    tr1   pbias tr1a  vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18                          $ two in series, 2 LSB
xmtr2     tr2   pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr3a    tr3   pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr3b    tr3   pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr4a    tr4   pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr4b    tr4   pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr4c    tr4   pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18
xmtr4d    tr4   pbias vdd   vdd   sky130_fd_pr__pfet_01v8     w=3.8  l=7    nf=1
+ ad=1.10 as=1.10 pd=8.18 ps=8.18

* Switches sit on the drain side, where their drop is lost in the units'
* headroom. The trim4 switch is an lvt PMOS, so it conducts with its gate
* low and needs no inverter.
xmsw0     tr0   trim0 amp_th vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                          $ 0.5 um long against leakage when off
xmsw1     tr1   trim1 amp_th vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsw2     tr2   trim2 amp_th vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsw3     tr3   trim3 amp_th vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsw4     trn   trim4 tr4   vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5  nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtnd     trn   trn   vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=16   nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 32 um2 a side, 0.7 % at a g_m/I of 8
xmtns     amp_th trn  vss   vss   sky130_fd_pr__nfet_01v8     w=2.03 l=16   nf=1
+ ad=0.59 as=0.59 pd=4.64 ps=4.64                          $ 16.24 LSB, same model bin as the diode

* ------------------------------------------------------------------ hysteresis stage
xmlsh     latch_sh amp_sh source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ lvt leaves V_DS for the tail
xmlth     latch_th amp_th source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsrc    source nbias vss  vss   sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ one finger, 5 uA

* PMOS loads: two diode units and four cross-coupled units a side, a ratio of
* 2 that sets about 10 mV of hysteresis at the input. Every unit is its own
* instance, so the ratio stays exact whatever model bin a wider device takes.
xmpsh1    latch_sh latch_sh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ lvt halves the swing, for speed
xmpsh2    latch_sh latch_sh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpth1    latch_th latch_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpth2    latch_th latch_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqsh1    latch_sh latch_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqsh2    latch_sh latch_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqsh3    latch_sh latch_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqsh4    latch_sh latch_th vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqth1    latch_th latch_sh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqth2    latch_th latch_sh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqth3    latch_th latch_sh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqth4    latch_th latch_sh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1  l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------ output
* Four units against the 2.5 uA sink still win at the trip point, where the
* latch_th diodes carry only a third of the tail.
xmup1     drive latch_th vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup2     drive latch_th vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup3     drive latch_th vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup4     drive latch_th vdd  vdd   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5  nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink1   drive nbias stack_out vss sky130_fd_pr__nfet_01v8   w=4    l=2    nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ two fingers in series, 2.5 uA
xmsink2   stack_out nbias vss vss sky130_fd_pr__nfet_01v8     w=4    l=2    nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xminvn    hit   drive vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58                          $ small gate load on drive
xminvp    hit   drive vdd   vdd   sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ twice the NMOS for a centred trip

* ------------------------------------------------------------------ wire loads
cwpbias   pbias    vss 2f
cwtail    tail     vss 2f
cwampsh   amp_sh   vss 2f
cwampth   amp_th   vss 2f
cwsource  source   vss 2f
cwlatsh   latch_sh vss 2f
cwlatth   latch_th vss 2f
cwdrive   drive    vss 2f
.ends comparator
