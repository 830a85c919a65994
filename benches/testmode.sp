* ----------------------------------------------------------------------------
* testmode.sp  sixteen test injections through the whole channel
* ----------------------------------------------------------------------------
* Four injections at each of 3.2, 6.0, 10.0 and 15.0 fC, 12 us apart. test_lo
* is moved between groups while inject is low, so it injects nothing. C_inj
* is one 53.05 fF MIM unit.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/binning.spice
.param cdet=0.5p ileak=1n

* ------------------------------------------------------------------ channel
vdd       vdd     0       pwl(0 0 10u {vdd})
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet={cdet} ileak={ileak}
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_lo inject
+ hit1 hit2 hit3 hit4 channel

* ------------------------------------------------------------------ test level and strobe
vtstlo    tstlo_s 0       pwl(0 1.2 24u 1.2 24.1u 1.1397 72u 1.1397 72.1u 1.0869
+ 120u 1.0869 120.1u 1.0115 168u 1.0115 168.1u 0.9172)
rtstlo    tstlo_s test_lo 100
vinject   inject_s 0      pwl(0 0 30u 0 30.002u {vdd} 31.000u {vdd} 31.002u 0
+ 42u 0 42.002u {vdd} 43.000u {vdd} 43.002u 0
+ 54u 0 54.002u {vdd} 55.000u {vdd} 55.002u 0
+ 66u 0 66.002u {vdd} 67.000u {vdd} 67.002u 0
+ 78u 0 78.002u {vdd} 79.000u {vdd} 79.002u 0
+ 90u 0 90.002u {vdd} 91.000u {vdd} 91.002u 0
+ 102u 0 102.002u {vdd} 103.000u {vdd} 103.002u 0
+ 114u 0 114.002u {vdd} 115.000u {vdd} 115.002u 0
+ 126u 0 126.002u {vdd} 127.000u {vdd} 127.002u 0
+ 138u 0 138.002u {vdd} 139.000u {vdd} 139.002u 0
+ 150u 0 150.002u {vdd} 151.000u {vdd} 151.002u 0
+ 162u 0 162.002u {vdd} 163.000u {vdd} 163.002u 0
+ 174u 0 174.002u {vdd} 175.000u {vdd} 175.002u 0
+ 186u 0 186.002u {vdd} 187.000u {vdd} 187.002u 0
+ 198u 0 198.002u {vdd} 199.000u {vdd} 199.002u 0
+ 210u 0 210.002u {vdd} 211.000u {vdd} 211.002u 0)
rinject   inject_s inject 100

* ------------------------------------------------------------------ logic
vclk      clk_s   0       pulse(0 {vdd} 0 0.5n 0.5n 4.5n 10n)
rclk      clk_s   clk     100
vreset    rst_s   0       pwl(0 0 25u 0 25.01u {vdd})
rreset    rst_s   rst_n   100
xbinning  vdd 0 clk rst_n hit1 hit2 hit3 hit4 cnt1 cnt2 cnt3 cnt4 binning

.control
set num_threads=1
save v(xch.sh) v(xch.th1) v(xch.th2) v(xch.th3) v(xch.th4) v(hit1) v(hit2) v(hit3) v(hit4)
+ v(cnt1) v(cnt2) v(cnt3) v(cnt4)
tran 2n 222u

* ------------------------------------------------------------------ peaks
meas tran base1 avg v(xch.sh) from=29.5u to=30u
meas tran low1  min v(xch.sh) from=30u to=30.5u
meas tran base2 avg v(xch.sh) from=41.5u to=42u
meas tran low2  min v(xch.sh) from=42u to=42.5u
meas tran base3 avg v(xch.sh) from=53.5u to=54u
meas tran low3  min v(xch.sh) from=54u to=54.5u
meas tran base4 avg v(xch.sh) from=65.5u to=66u
meas tran low4  min v(xch.sh) from=66u to=66.5u
meas tran base5 avg v(xch.sh) from=77.5u to=78u
meas tran low5  min v(xch.sh) from=78u to=78.5u
meas tran base6 avg v(xch.sh) from=89.5u to=90u
meas tran low6  min v(xch.sh) from=90u to=90.5u
meas tran base7 avg v(xch.sh) from=101.5u to=102u
meas tran low7  min v(xch.sh) from=102u to=102.5u
meas tran base8 avg v(xch.sh) from=113.5u to=114u
meas tran low8  min v(xch.sh) from=114u to=114.5u
meas tran base9 avg v(xch.sh) from=125.5u to=126u
meas tran low9  min v(xch.sh) from=126u to=126.5u
meas tran base10 avg v(xch.sh) from=137.5u to=138u
meas tran low10  min v(xch.sh) from=138u to=138.5u
meas tran base11 avg v(xch.sh) from=149.5u to=150u
meas tran low11  min v(xch.sh) from=150u to=150.5u
meas tran base12 avg v(xch.sh) from=161.5u to=162u
meas tran low12  min v(xch.sh) from=162u to=162.5u
meas tran base13 avg v(xch.sh) from=173.5u to=174u
meas tran low13  min v(xch.sh) from=174u to=174.5u
meas tran base14 avg v(xch.sh) from=185.5u to=186u
meas tran low14  min v(xch.sh) from=186u to=186.5u
meas tran base15 avg v(xch.sh) from=197.5u to=198u
meas tran low15  min v(xch.sh) from=198u to=198.5u
meas tran base16 avg v(xch.sh) from=209.5u to=210u
meas tran low16  min v(xch.sh) from=210u to=210.5u
meas tran tap1 avg v(xch.th1) from=25u to=29u
meas tran tap2 avg v(xch.th2) from=25u to=29u
meas tran tap3 avg v(xch.th3) from=25u to=29u
meas tran tap4 avg v(xch.th4) from=25u to=29u

* ------------------------------------------------------------------ distance to the thresholds
compose charge values 3.2 3.2 3.2 3.2 6.0 6.0 6.0 6.0 10.0 10.0 10.0 10.0 15.0 15.0 15.0 15.0
let peak = vector(16)
let peak[0] = base1 - low1
let peak[1] = base2 - low2
let peak[2] = base3 - low3
let peak[3] = base4 - low4
let peak[4] = base5 - low5
let peak[5] = base6 - low6
let peak[6] = base7 - low7
let peak[7] = base8 - low8
let peak[8] = base9 - low9
let peak[9] = base10 - low10
let peak[10] = base11 - low11
let peak[11] = base12 - low12
let peak[12] = base13 - low13
let peak[13] = base14 - low14
let peak[14] = base15 - low15
let peak[15] = base16 - low16
let depth = vector(4)
let depth[0] = base1 - tap1
let depth[1] = base1 - tap2
let depth[2] = base1 - tap3
let depth[3] = base1 - tap4
source $ROOT/benches/measure/threshold_distance.ctl

* ------------------------------------------------------------------ counts
* Four injections belong in each bin, and none may be counted before the
* first.
meas tran early1 find v(cnt1) at=29.9u
meas tran early2 find v(cnt2) at=29.9u
meas tran early3 find v(cnt3) at=29.9u
meas tran early4 find v(cnt4) at=29.9u
meas tran final1 find v(cnt1) at=221.9u
meas tran final2 find v(cnt2) at=221.9u
meas tran final3 find v(cnt3) at=221.9u
meas tran final4 find v(cnt4) at=221.9u
let final_level = vector(4)
let final_level[0] = final1
let final_level[1] = final2
let final_level[2] = final3
let final_level[3] = final4
let early_level = vector(4)
let early_level[0] = early1
let early_level[1] = early2
let early_level[2] = early3
let early_level[3] = early4
compose expected values 4 4 4 4
source $ROOT/benches/measure/misbinned.ctl
let count1 = count[0]
let count2 = count[1]
let count3 = count[2]
let count4 = count[3]
let distance1_fc = distance[0]
let distance2_fc = distance[1]
let distance3_fc = distance[2]
let distance4_fc = distance[3]
let distance5_fc = distance[4]
let distance6_fc = distance[5]
let distance7_fc = distance[6]
let distance8_fc = distance[7]
let distance9_fc = distance[8]
let distance10_fc = distance[9]
let distance11_fc = distance[10]
let distance12_fc = distance[11]
let distance13_fc = distance[12]
let distance14_fc = distance[13]
let distance15_fc = distance[14]
let distance16_fc = distance[15]
print distance1_fc distance2_fc distance3_fc distance4_fc distance5_fc distance6_fc distance7_fc distance8_fc
print distance9_fc distance10_fc distance11_fc distance12_fc distance13_fc distance14_fc distance15_fc distance16_fc min_distance_fc
print count1 count2 count3 count4 early misbinned
.endc
.end
