* ----------------------------------------------------------------------------
* sort.sp  whole channel and binning logic sorting detector hits
* ----------------------------------------------------------------------------
* Two hits of each of 1.0, 3.0, 5.8, 9.7 and 16.0 fC, 300 ns apart in mixed
* order, after a supply ramp and the counter reset release. Expected counts
* are two in each bin, with 1.0 fC below the first threshold.

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/binning.spice

* Device probes of the CSA, on the schematic only (`make review-headroom`)
.param probe_devices=0
.csparam probe_devices={probe_devices}

* ------------------------------------------------------------------ channel
vdd       vdd     0       pwl(0 0 10u {vdd})
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ hit1 hit2 hit3 hit4 fixture cdet=0.5p ileak=1n
xch       vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi test_hi 0
+ hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ channel

* ------------------------------------------------------------------ logic
* rst_n is high for 0.1 us at the start so that the configuration register
* sees it fall, and released at 30 us. The clock runs inside Icarus.
vreset    rst_s   0       pwl(0 0 10n {vdd} 100n {vdd} 110n 0 30u 0 30.01u {vdd})
rreset    rst_s   rst_n   100
xbinning  vdd 0 rst_n hit1 hit2 hit3 hit4 cnt1 cnt2 cnt3 cnt4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4
+ binning

* ------------------------------------------------------------------ hits
* 5 ns triangles; the 9.7 fC hit at 32.9 us follows a 16 fC one
isensor   in      0       pwl(0 0 
+ 32.0u 0 32.0025u 400n 32.005u 0 
+ 32.3u 0 32.3025u 2320n 32.305u 0 
+ 32.6u 0 32.6025u 6400n 32.605u 0 
+ 32.9u 0 32.9025u 3880n 32.905u 0 
+ 33.2u 0 33.2025u 1200n 33.205u 0 
+ 33.5u 0 33.5025u 6400n 33.505u 0 
+ 33.8u 0 33.8025u 400n 33.805u 0 
+ 34.1u 0 34.1025u 3880n 34.105u 0 
+ 34.4u 0 34.4025u 2320n 34.405u 0 
+ 34.7u 0 34.7025u 1200n 34.705u 0)

.control
set num_threads=1
save v(xch.sh) v(hit1) v(hit2) v(hit3) v(hit4) v(cnt1) v(cnt2) v(cnt3) v(cnt4)
save v(vdd) v(xch.csa) v(xch.xcsa.fold)
if probe_devices > 0
  save @m.xch.xcsa.xmsrc.msky130_fd_pr__pfet_01v8[vdsat]
  save @m.xch.xcsa.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
tran 1n 36u

* ------------------------------------------------------------------ CSA headroom at its peak
* Taken when the CSA output is highest, which is the 16 fC hit on the
* pile-up. The saturation margins need the devices by name, which only the
* schematic has, so they are printed with probe_devices=1 alone.
let source_vsd  = v(vdd) - v(xch.xcsa.fold)
let cascode_vsd = v(xch.xcsa.fold) - v(xch.csa)
meas tran csa_rest   avg v(xch.csa) from=31u to=32u
meas tran csa_peak   max v(xch.csa) from=32u to=36u
meas tran t_peak     max_at v(xch.csa) from=32u to=36u
meas tran source_vsd_peak  find source_vsd at=t_peak
meas tran cascode_vsd_peak find cascode_vsd at=t_peak
if probe_devices > 0
  let source_margin  = source_vsd - abs(@m.xch.xcsa.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])
  let cascode_margin = cascode_vsd - abs(@m.xch.xcsa.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  meas tran source_margin_peak  find source_margin at=t_peak
  meas tran cascode_margin_peak find cascode_margin at=t_peak
end

* ------------------------------------------------------------------ counts
compose read_at values 31.9u 35.99u
source $ROOT/benches/measure/counts.ctl
let early_level = level[0,3]
let final_level = level[4,7]

* ------------------------------------------------------------------ misbinned hits
compose expected values 2 2 2 2
source $ROOT/benches/measure/misbinned.ctl
let count1 = count[0]
let count2 = count[1]
let count3 = count[2]
let count4 = count[3]
print count1 count2 count3 count4 early misbinned
print csa_rest csa_peak source_vsd_peak cascode_vsd_peak
if probe_devices > 0
  print source_margin_peak cascode_margin_peak
end
.endc
.end
