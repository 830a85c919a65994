* ----------------------------------------------------------------------------
* shaper.spice  pole-zero network and CR-RC shaping amplifier
* ----------------------------------------------------------------------------
* `sum` is the summing node and `gate` the OTA inverting input. They are tied
* in the channel and the loop bench opens the loop between them. Inner nets
* carry 2 fF of estimated wiring.

.subckt shaper vdd vss csa vgf vref sum gate sh ib_sh

* ------------------------------------------------------------------ PZ copies of M_f
* Twelve separate instances so each copy draws its own mismatch.
xmcopy1   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6                            $ same size as M_f, so each copy carries its current
xmcopy2   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy3   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy4   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy5   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy6   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy7   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy8   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy9   x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy10  x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy11  x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
xmcopy12  x     vgf   csa   csa   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------ C_pz, 24 units of the Cf unit
xcpz1     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz2     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz3     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz4     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz5     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz6     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz7     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz8     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz9     csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz10    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz11    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz12    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz13    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz14    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz15    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz16    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz17    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz18    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz19    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz20    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz21    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz22    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz23    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz24    csa   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5

* ------------------------------------------------------------------ CR and RC
xrs       x     sum   vss   sky130_fd_pr__res_high_po   w=1 l=54     $ R_s C_pz near 25 ns
xri       sh    sum   vss   sky130_fd_pr__res_high_po   w=1 l=480    $ R_i/R_s sets 20 mV/fC
xci       sh    sum   sky130_fd_pr__cap_mim_m3_1  w=9 l=9            $ R_i C_i = 25 ns

* ------------------------------------------------------------------ OTA
* lvt pair: at 0.70 V in and 1.7 V supply a standard pair leaves no tail headroom
xmpa      sh     gate  tail  tail  sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=4
+ ad=11.6 as=11.6 pd=82.3 ps=82.3                          $ gm holds the summing node
xmpb      diod  vref  tail  tail  sky130_fd_pr__pfet_01v8_lvt w=40   l=1    nf=4
+ ad=11.6 as=11.6 pd=82.3 ps=82.3                          $ 40 um2 for 3 mV offset
xmla      sh     diod  vss   vss   sky130_fd_pr__nfet_01v8     w=16   l=2    nf=2
+ ad=4.64 as=4.64 pd=33.2 ps=33.2                          $ low V_DSsat for the 0.31 V swing
xmlb      diod  diod  vss   vss   sky130_fd_pr__nfet_01v8     w=16   l=2    nf=2
+ ad=4.64 as=4.64 pd=33.2 ps=33.2
xmtail    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=32   l=1    nf=16
+ ad=9.28 as=9.28 pd=66.3 ps=66.3                          $ 16 fingers of the reference, 80 uA

* ------------------------------------------------------------------ bias
xmref     ib_sh ib_sh vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 5 uA reference
xmpn      vbp   ib_sh vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd      vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------ wire loads
cwx       x     vss   2f
cwtail    tail  vss   2f
cwdiod    diod  vss   2f
cwvbp     vbp   vss   2f
.ends shaper
