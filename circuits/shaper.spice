* ----------------------------------------------------------------------------
* shaper.spice  CR-RC shaping amplifier
* ----------------------------------------------------------------------------
* `x` is the CSA's pole-zero output. `sum` is the summing node and `gate` the
* OTA inverting input. They are tied in the channel and the loop bench opens
* the loop between them. Inner nets carry 2 fF of estimated wiring.

.subckt shaper vdd vss x vref sum gate sh ib_sh

* ------------------------------------------------------------------ CR and RC
xrs       x     sum   vss   sky130_fd_pr__res_high_po   w=1 l=54     $ R_s C_pz near 25 ns
* R_i is 10 % longer than the 490 squares that gave 20 mV/fC on the
* schematic, because the drawn CSA's MIM units extract about 7 % above their
* model and lower the gain through Cf.
xri       sh    sum   vss   sky130_fd_pr__res_high_po   w=1 l=540    $ R_i/R_s sets the gain
xci       sh    sum   sky130_fd_pr__cap_mim_m3_1  w=9 l=9            $ R_i C_i near 27 ns

* ------------------------------------------------------------------ OTA
* lvt pair: at 0.70 V in and 1.7 V supply a standard pair leaves no tail headroom
xmpa      sh    gate  tail  tail  sky130_fd_pr__pfet_01v8_lvt w=200  l=1    nf=20
+ ad=58.0 as=58.0 pd=411.6 ps=411.6                        $ moderate inversion, gm/Id near 13
xmpb      diod  vref  tail  tail  sky130_fd_pr__pfet_01v8_lvt w=200  l=1    nf=20
+ ad=58.0 as=58.0 pd=411.6 ps=411.6                        $ 200 um2 for offset
* xmla is 3% wider than xmlb. It sits 0.12 V lower in V_DS than the diode,
* and the ratio cancels the 2.5 mV of systematic offset that would otherwise
* lift the baseline towards the thresholds.
xmla      sh    diod  vss   vss   sky130_fd_pr__nfet_01v8     w=25.8 l=5    nf=2
+ ad=7.48 as=7.48 pd=52.8 ps=52.8                          $ low gm/Id, V_DSsat under the 0.31 V floor
xmlb      diod  diod  vss   vss   sky130_fd_pr__nfet_01v8     w=25   l=5    nf=2
+ ad=7.25 as=7.25 pd=51.2 ps=51.2                          $ long for its 1/f noise
xmtail    tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8     w=112  l=1    nf=28
+ ad=32.5 as=32.5 pd=240.2 ps=240.2                        $ 28 fingers of the reference, 125 uA

* The load capacitor holds the OTA loop near 12 MHz, so the OTA's noise above
* the shaping band does not reach `sh`. A slower OTA lets C_pz ring against
* the summing node, which shows as overshoot in the tail.
xcload    sh    vss   sky130_fd_pr__cap_mim_m3_1  w=29 l=29           $ 1.7 pF

* ------------------------------------------------------------------ bias
xmref     ib_sh ib_sh vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ 5 uA reference
xmpn      vbpd  ib_sh vss   vss   sky130_fd_pr__nfet_01v8     w=2    l=1    nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd      vbpd  vbpd  vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=1    nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ the finger that xmtail repeats

* The tail gate is filtered near 130 kHz, so the reference's noise stays out
* of the OTA's output current.
xrfilt    vbpd  vbp   vss   sky130_fd_pr__res_high_po   w=1 l=1200   $ about 400 kOhm
xcfilt    vbp   vdd   sky130_fd_pr__cap_mim_m3_1  w=40 l=40        $ 3.2 pF

* ------------------------------------------------------------------ wire loads
cwtail    tail  vss   2f
cwdiod    diod  vss   2f
cwvbp     vbp   vss   2f
cwvbpd    vbpd  vss   2f
.ends shaper
