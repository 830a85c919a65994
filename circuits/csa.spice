* ----------------------------------------------------------------------------
* csa.spice  folded-cascode charge-sensitive amplifier
* ----------------------------------------------------------------------------
* `gate` is the input device alone and is tied to `in` in the channel. The
* loop bench opens the loop there. `plate` is the bottom plate of C_inj,
* which the injector drives. `vref` is the shaper baseline. `x` is the
* pole-zero output, which feeds the shaper's R_s. `xdiv` is the rest-level
* divider's tap and `xfb` the rest-level OTA's input. They are tied in the
* channel, and the rest-level loop bench opens that loop between them.

.subckt csa vdd vss in gate out vref ib_csa ib_fb plate x xdiv xfb

* ------------------------------------------------------------------ input device
* W = min(C_det/(3 C_ox L), W_wi) at C_det 0.5 pF and I_d 208 uA. C_ox is
* epsrox eps0/toxe of the kit's nfet_01v8 (toxe 4.148 nm), 8.32 fF/um2, so
* C_det/(3 C_ox L) is 71.5 um. W_wi = 2 L I_d/((3kT/q)^2 mu C_ox), with mu the
* u0 of the model bin at this L and finger width (0.0215 m2/V s), is 108 um,
* or 78 um with the bin's bare u0. Capacitive matching binds either way. Of
* the lengths tried on the noise bench, 0.28 um gave the lowest ENC.
xmin      fold  gate  vss   vss   sky130_fd_pr__nfet_01v8     w=71.44 l=0.28 nf=8
+ ad=20.72 as=20.72 pd=147.5 ps=147.5                      $ C_ox W L = C_det/3, 208 uA

* ------------------------------------------------------------------ folded cascode
xmsrc     fold  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=102.5 l=0.5  nf=41
+ ad=29.72 as=29.72 pd=228.8 ps=228.8                      $ 41 fingers of the reference, 230 uA
xmcp      out   vcp   fold  vdd   sky130_fd_pr__pfet_01v8_lvt w=120  l=0.5  nf=12
+ ad=34.8 as=34.8 pd=247 ps=247                            $ lvt and wide, low V_DSsat under the peak
xmcn      out   vcn   nsnk  vss   sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ raises the sink's output resistance
xmsnk     nsnk  vsnk  vss   vss   sky130_fd_pr__nfet_01v8     w=7.5  l=8    nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58                      $ long, low g_m/I_d for low noise, 25 uA

* ------------------------------------------------------------------ feedback
xcf1      in    out   sky130_fd_pr__cap_mim_m3_1  w=5 l=5      $ Cf, two 50 fF units
xcf2      in    out   sky130_fd_pr__cap_mim_m3_1  w=5 l=5      $ second Cf unit
xcinj     in    plate sky130_fd_pr__cap_mim_m3_1  w=5 l=5      $ C_inj, one unit, so the test charge tracks Cf
xmf       in    vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ W/L 20 keeps it weakly inverted

* ------------------------------------------------------------------ pole-zero network
* Twelve copies of M_f share its gate and source, so x sinks twelve times the
* current of M_f. Each is its own instance and draws its own mismatch.
xmcopy1   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58  $ same as M_f, so each copy carries its current
xmcopy2   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy3   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy4   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy5   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy6   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy7   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy8   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy9   x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy10  x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy11  x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcopy12  x     vgf   out   out   sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* C_pz is 24 units of the Cf unit, so C_pz = 12 Cf tracks Cf at every corner.
xcpz1     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz2     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz3     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz4     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz5     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz6     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz7     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz8     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz9     out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz10    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz11    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz12    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz13    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz14    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz15    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz16    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz17    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz18    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz19    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz20    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz21    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz22    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz23    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5
xcpz24    out   x     sky130_fd_pr__cap_mim_m3_1  w=5 l=5

* ------------------------------------------------------------------ compensation
xccomp    out   vss   sky130_fd_pr__cap_mim_m3_1  w=9 l=9      $ crossover near 250 MHz at 0.2 pF, ff_cold

* ------------------------------------------------------------------ bias
xmref     ib_csa ib_csa vss   vss   sky130_fd_pr__nfet_01v8     w=3    l=8    nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58                          $ 10 uA reference, long for low noise
xmpn      vbpd  ib_csa vss   vss   sky130_fd_pr__nfet_01v8     w=1.95 l=8    nf=1
+ ad=0.5655 as=0.5655 pd=4.48 ps=4.48                      $ 6.5 uA
xmpref    vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2.5  l=0.5  nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58                        $ the finger that xmsrc repeats
xmcpn     vcpd  ib_csa vss   vss   sky130_fd_pr__nfet_01v8     w=0.75 l=8    nf=1
+ ad=0.2175 as=0.2175 pd=2.08 ps=2.08                      $ 2.5 uA
xmcpd     vcpd  vcpd  vdd   vdd   sky130_fd_pr__pfet_01v8     w=56   l=0.5  nf=8
+ ad=16.24 as=16.24 pd=116.6 ps=116.6                      $ sets the fold node's V_SD
xmcnp     vcn   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1.1  l=0.5  nf=1
+ ad=0.319 as=0.319 pd=2.78 ps=2.78                        $ about 3 uA
xmcnd     vcn   vcn   vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=8    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ long, so vcn clears the sink's V_DSsat

* ------------------------------------------------------------------ bias filters
* The source mirror, the sink and the PMOS cascode would copy their reference
* noise into the signal path, so each gate is filtered well under the shaping
* band. The resistors are large so that their own noise current into the
* filter capacitor stays small. Gate capacitors are MOS for density.
xrfilt1   vbpd  rfilt1 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ about 100 kOhm a segment
xrfilt2   rfilt1 rfilt2 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xrfilt3   rfilt2 rfilt3 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xrfilt4   rfilt3 rfilt4 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xrfilt5   rfilt4 vbp   vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xcfilt    vdd   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=180  l=10   nf=18
+ ad=52.2 as=52.2 pd=370.4 ps=370.4                        $ 15 pF of gate, corner near 20 kHz
xrfsnk1   ib_csa rfsnk1 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ about 100 kOhm a segment
xrfsnk2   rfsnk1 rfsnk2 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xrfsnk3   rfsnk2 rfsnk3 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xrfsnk4   rfsnk3 rfsnk4 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xrfsnk5   rfsnk4 vsnk  vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xcfsnk    vss   vsnk  vss   vss   sky130_fd_pr__nfet_01v8     w=40   l=10   nf=4
+ ad=11.6 as=11.6 pd=82.32 ps=82.32                        $ 3.3 pF of gate, corner near 100 kHz
xrfcp1    vcpd  rfcp1 vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ about 100 kOhm a segment
xrfcp2    rfcp1 vcp   vss   sky130_fd_pr__res_high_po   w=0.35 l=100 $ series segment
xcfcp     vdd   vcp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=60   l=10   nf=6
+ ad=17.4 as=17.4 pd=123.5 ps=123.5                        $ 5.0 pF of gate, corner near 160 kHz

* ------------------------------------------------------------------ rest level of the output
* A small OTA holds vx at vref (1 + 6/11) through a unit-resistor divider, so
* the output rests near 1.02 V at every corner and no threshold enters it.
* The six upper units are 97.5 um long, which sets the rest 9 mV lower for
* headroom while the PZ copies keep 0.31 V at ss_hot.
xmxs      vx    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=1.6  l=0.5  nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78                        $ about 4 uA into vx
xmxt      xt    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=0.9  l=0.5  nf=1
+ ad=0.261 as=0.261 pd=2.38 ps=2.38                        $ about 2 uA tail
xmxa      xd    vref  xt    xt    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16                        $ lvt, so the pair works at 0.70 V
xmxb      xo    xfb   xt    xt    sky130_fd_pr__pfet_01v8_lvt w=8    l=2    nf=2
+ ad=2.32 as=2.32 pd=17.16 ps=17.16                        $ matched to xmxa
xmxla     xd    xd    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ long mirror for low offset
xmxlb     xo    xd    vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=4    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ matched to xmxla
xmxf      vss   xo    vx    vx    sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ follower, keeps the OTA output low
xcx       xo    vss   sky130_fd_pr__cap_mim_m3_1  w=15 l=15    $ dominant pole of the vx loop
xrxt1     vx    rxt1  vss   sky130_fd_pr__res_high_po   w=1 l=97.5   $ trimmed unit
xrxt2     rxt1  rxt2  vss   sky130_fd_pr__res_high_po   w=1 l=97.5   $ trimmed unit
xrxt3     rxt2  rxt3  vss   sky130_fd_pr__res_high_po   w=1 l=97.5   $ trimmed unit
xrxt4     rxt3  rxt4  vss   sky130_fd_pr__res_high_po   w=1 l=97.5   $ trimmed unit
xrxt5     rxt4  rxt5  vss   sky130_fd_pr__res_high_po   w=1 l=97.5   $ trimmed unit
xrxt6     rxt5  xdiv  vss   sky130_fd_pr__res_high_po   w=1 l=97.5   $ trimmed unit
xrxb1     xdiv  rxb1  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb2     rxb1  rxb2  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb3     rxb2  rxb3  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb4     rxb3  rxb4  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb5     rxb4  rxb5  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb6     rxb5  rxb6  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb7     rxb6  rxb7  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb8     rxb7  rxb8  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb9     rxb8  rxb9  vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb10    rxb9  rxb10 vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor
xrxb11    rxb10 vss   vss   sky130_fd_pr__res_high_po   w=1 l=100    $ unit resistor

* ------------------------------------------------------------------ replica bias of M_f
xmrep     vgf   vgf   vx    vx    sky130_fd_pr__pfet_01v8     w=10   l=0.5  nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ same as M_f, well on its source
xmfb      ib_fb ib_fb vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 10 nA reference
xmrsnk    vgf   ib_fb vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 10 nA through the replica

* ------------------------------------------------------------------ keeper
* Sinks about 0.5 nA from `in`, so M_f keeps conducting with no sensor leakage.
xmkeep    in    ib_fb vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                      $ 1/20 of the reference

.ends csa
