* ----------------------------------------------------------------------------
* csa.spice  folded-cascode charge-sensitive amplifier
* ----------------------------------------------------------------------------
* `gate` is the input device alone and is tied to `in` in the channel. The
* loop bench opens the loop there. `plate` is the bottom plate of C_inj,
* which the injector drives. `vref` is the shaper baseline, which the
* CSA output follows at one lvt V_SG above, so the PZ copies keep at least
* 0.3 V of V_SD at every corner. Inner nets carry 2 fF of estimated wiring.

.subckt csa vdd vss in gate out vgf vref ib_csa ib_fb plate

* ------------------------------------------------------------------ input device
* capacitive matching: W = C_det/(3 C_ox L) = 40 um at L = 0.5 um
xmin      fold  gate  vss   vss   sky130_fd_pr__nfet_01v8     w=40   l=0.5  nf=4
+ ad=11.6 as=11.6 pd=82.3 ps=82.3                          $ 131 uA at tt, moderate inversion

* ------------------------------------------------------------------ folded cascode
xmsrc     fold  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=80   l=0.5  nf=32
+ ad=23.2 as=23.2 pd=164.6 ps=164.6                        $ 32 fingers of the reference, 175 uA
xmcp      out   vcp   fold  vdd   sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  nf=2
+ ad=5.8 as=5.8 pd=41.2 ps=41.2                            $ lvt for output headroom, wide for the fold pole
xmcn      out   vcn   nsnk  vss   sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6                            $ raises the sink's output resistance, low V_DSsat
xmsnk     nsnk  vsnk  vss   vss   sky130_fd_pr__nfet_01v8     w=10   l=1    nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6                            $ 2.5x mirror, 25 uA

* ------------------------------------------------------------------ feedback
xcf1      in    out   sky130_fd_pr__cap_mim_m3_1  w=5 l=5     $ Cf, two 50 fF units
xcf2      in    out   sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcinj     in    plate sky130_fd_pr__cap_mim_m3_1  w=5 l=5     $ C_inj, one unit, so the test charge tracks Cf
xmf       in    vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6                            $ W/L 20 keeps it weakly inverted

* ------------------------------------------------------------------ compensation
xccomp    out   vss   sky130_fd_pr__cap_mim_m3_1  w=7  l=7    $ 98 fF, crossover near 200 MHz at 0.2 pF, ff_cold

* ------------------------------------------------------------------ bias
xmref     ib_csa ib_csa vss vss   sky130_fd_pr__nfet_01v8     w=4    l=1    nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ 10 uA reference
xmpn      vbpd  ib_csa vss  vss   sky130_fd_pr__nfet_01v8     w=2.2  l=1    nf=1
+ ad=0.64 as=0.64 pd=4.98 ps=4.98                          $ 5.5 uA
xmpref    vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2.5  l=0.5  nf=1
+ ad=0.73 as=0.73 pd=5.58 ps=5.58                          $ the finger that xmsrc repeats 32 times

* The 32x source mirror would copy the reference's noise into the fold node,
* so its gate is filtered near 250 kHz, well under the shaping band.
xrfilt    vbpd  vbp   vss   sky130_fd_pr__res_high_po   w=1 l=600    $ about 200 kOhm
xcfilt    vbp   vdd   sky130_fd_pr__cap_mim_m3_1  w=40 l=40        $ 3.2 pF
xrfsnk    ib_csa vsnk vss   sky130_fd_pr__res_high_po   w=1 l=1200   $ same for the 2.5x sink, about 400 kOhm
xcfsnk    vsnk  vss   sky130_fd_pr__cap_mim_m3_1  w=20 l=20        $ 0.8 pF
xmcpn     vcp   ib_csa vss  vss   sky130_fd_pr__nfet_01v8     w=1    l=1    nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ 2.5 uA
xmcpd     vcp   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=0.5  nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ sets the fold node near vdd - 0.38 V
xmcnp     vcn   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1.1  l=0.5  nf=1
+ ad=0.32 as=0.32 pd=2.78 ps=2.78                          $ 2.5 uA
xmcnd     vcn   vcn   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=4    nf=1
+ ad=0.15 as=0.15 pd=1.58 ps=1.58                          $ long, so vcn sits high enough for the cascode

* ------------------------------------------------------------------ replica bias of M_f
xmxs      vx    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.44 l=0.5  nf=1
+ ad=0.13 as=0.13 pd=1.46 ps=1.46                          $ 1 uA
xmxf      vss   vref  vx    vx    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.5  nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6                          $ lifts vx one V_SG over vref
xmrep     vgf   vgf   vx    vx    sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6                            $ same as M_f, well on its source
xmfb      ib_fb ib_fb vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 10 nA reference
xmrsnk    vgf   ib_fb vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 10 nA through the replica

* ------------------------------------------------------------------ keeper
* Sinks about 0.5 nA from `in`, so M_f keeps conducting with no sensor leakage.
xmkeep    in    ib_fb vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42                          $ 1/20 of the reference

.ends csa
