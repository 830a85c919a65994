* ----------------------------------------------------------------------------
* linearity.sp  shaper peak against charge, 1 to 16 fC
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice

* Device probes of the CSA, on the schematic only (`make review-corners`)
.param probe_devices=0
.csparam probe_devices={probe_devices}

* ------------------------------------------------------------------ channel
vdd       vdd     0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet=0.5p ileak=1n
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_hi 0
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ hits
* 1, 2, 4, 6, 8, 10, 12, 14 and 16 fC, 4 us apart, 5 ns triangles
isensor   in      0       pwl(0 0 
+ 10u 0 10.0025u 400n 10.005u 0 
+ 14u 0 14.0025u 800n 14.005u 0 
+ 18u 0 18.0025u 1600n 18.005u 0 
+ 22u 0 22.0025u 2400n 22.005u 0 
+ 26u 0 26.0025u 3200n 26.005u 0 
+ 30u 0 30.0025u 4000n 30.005u 0 
+ 34u 0 34.0025u 4800n 34.005u 0 
+ 38u 0 38.0025u 5600n 38.005u 0 
+ 42u 0 42.0025u 6400n 42.005u 0)

.control
set num_threads=1
save v(xch.sh) v(xch.csa) v(xch.x)
+ @m.xch.xshaper.xmla.msky130_fd_pr__nfet_01v8[vdsat]
if probe_devices > 0
  save @m.xch.xcsa.xmcopy1.msky130_fd_pr__pfet_01v8[vdsat]
end
tran 1n 46u 9u

* ------------------------------------------------------------------ peaks
meas tran p1 min v(xch.sh) from=10u to=10.5u
meas tran b1 avg v(xch.sh) from=9.6u to=10u
meas tran p2 min v(xch.sh) from=14u to=14.5u
meas tran b2 avg v(xch.sh) from=13.6u to=14u
meas tran p3 min v(xch.sh) from=18u to=18.5u
meas tran b3 avg v(xch.sh) from=17.6u to=18u
meas tran p4 min v(xch.sh) from=22u to=22.5u
meas tran b4 avg v(xch.sh) from=21.6u to=22u
meas tran p5 min v(xch.sh) from=26u to=26.5u
meas tran b5 avg v(xch.sh) from=25.6u to=26u
meas tran p6 min v(xch.sh) from=30u to=30.5u
meas tran b6 avg v(xch.sh) from=29.6u to=30u
meas tran p7 min v(xch.sh) from=34u to=34.5u
meas tran b7 avg v(xch.sh) from=33.6u to=34u
meas tran p8 min v(xch.sh) from=38u to=38.5u
meas tran b8 avg v(xch.sh) from=37.6u to=38u
meas tran p9 min v(xch.sh) from=42u to=42.5u
meas tran b9 avg v(xch.sh) from=41.6u to=42u
compose charge values 1 2 4 6 8 10 12 14 16
let peak = vector(9)
let peak[0] = 1000 * (b1 - p1)
let peak[1] = 1000 * (b2 - p2)
let peak[2] = 1000 * (b3 - p3)
let peak[3] = 1000 * (b4 - p4)
let peak[4] = 1000 * (b5 - p5)
let peak[5] = 1000 * (b6 - p6)
let peak[6] = 1000 * (b7 - p7)
let peak[7] = 1000 * (b8 - p8)
let peak[8] = 1000 * (b9 - p9)

* ------------------------------------------------------------------ headroom at 16 fC
let ota_margin = v(xch.sh) - @m.xch.xshaper.xmla.msky130_fd_pr__nfet_01v8[vdsat]
let copy_vsd   = v(xch.csa) - v(xch.x)
meas tran ota_margin_v  min ota_margin  from=42u to=42.5u
meas tran copy_vsd_v    min copy_vsd    from=42u to=42.5u
if probe_devices > 0
  let copy_margin = copy_vsd - abs(@m.xch.xcsa.xmcopy1.msky130_fd_pr__pfet_01v8[vdsat])
  meas tran copy_margin_v min copy_margin from=42u to=42.5u
end

* ------------------------------------------------------------------ best straight line
* Sourced last because source leaves its own file as the current circuit.
source $ROOT/benches/measure/inl.ctl
let gain_mv_fc = slope
print inl_pct gain_mv_fc
.endc
.end
