* ----------------------------------------------------------------------------
* review_op.sp  tail sources and feedback bias at rest
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/channel.spice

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

.control
set num_threads=1
op

* ------------------------------------------------------------------ tail sources
let csa_source_vsd  = v(vdd) - v(xch.xcsa.fold)
let csa_sink_vds    = v(xch.xcsa.nsnk)
let shaper_tail_vsd = v(vdd) - v(xch.xshaper.tail)
let cmp1_tail_vsd   = v(vdd) - v(xch.xcmp1.tail)
let cmp2_tail_vsd   = v(vdd) - v(xch.xcmp2.tail)
let cmp3_tail_vsd   = v(vdd) - v(xch.xcmp3.tail)
let cmp4_tail_vsd   = v(vdd) - v(xch.xcmp4.tail)
let cmp4_source_vds = v(xch.xcmp4.source)

* ------------------------------------------------------------------ saturation margins
let csa_source_margin  = csa_source_vsd - abs(@m.xch.xcsa.xmsrc.msky130_fd_pr__pfet_01v8[vdsat])
let shaper_tail_margin = shaper_tail_vsd - abs(@m.xch.xshaper.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let cmp4_tail_margin   = cmp4_tail_vsd - abs(@m.xch.xcmp4.xmtail1.msky130_fd_pr__pfet_01v8[vdsat])

* ------------------------------------------------------------------ feedback bias
* The bias sink's drain is vgf itself.
let vgf_v          = v(xch.xcsa.vgf)
let bias_sink_vds  = v(xch.xcsa.vgf)
let csa_out_v      = v(xch.csa)
let x_v            = v(xch.x)
let copy_vsd       = v(xch.csa) - v(xch.x)

* ------------------------------------------------------------------ CSA rest level and fold
let vx_v            = v(xch.xcsa.vx)
let vx_loop_mv      = 1e3 * (v(xch.xfb) - v(vth_hi))
let fold_v          = v(xch.xcsa.fold)
let csa_sink_margin = v(xch.xcsa.nsnk) - @m.xch.xcsa.xmsnk.msky130_fd_pr__nfet_01v8[vdsat]
let pcasc_margin    = v(xch.xcsa.fold) - v(xch.csa) - abs(@m.xch.xcsa.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ncasc_margin    = v(xch.csa) - v(xch.xcsa.nsnk) - @m.xch.xcsa.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
let csa_ceiling     = v(xch.xcsa.fold) - abs(@m.xch.xcsa.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let source_id_ua    = -1e6 * @m.xch.xcsa.xmsrc.msky130_fd_pr__pfet_01v8[id]
let sink_id_ua      = 1e6 * @m.xch.xcsa.xmsnk.msky130_fd_pr__nfet_01v8[id]
let sink_gm_id      = @m.xch.xcsa.xmsnk.msky130_fd_pr__nfet_01v8[gm] / @m.xch.xcsa.xmsnk.msky130_fd_pr__nfet_01v8[id]
let source_gm_id    = @m.xch.xcsa.xmsrc.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xch.xcsa.xmsrc.msky130_fd_pr__pfet_01v8[id])

* ------------------------------------------------------------------ input device
let input_id_ua = 1e6 * @m.xch.xcsa.xmin.msky130_fd_pr__nfet_01v8[id]
let input_gm_ms = 1e3 * @m.xch.xcsa.xmin.msky130_fd_pr__nfet_01v8[gm]
let input_gm_id = 1e-3 * input_gm_ms / (1e-6 * input_id_ua)

print input_id_ua input_gm_ms input_gm_id
print csa_source_vsd csa_sink_vds shaper_tail_vsd
print cmp1_tail_vsd cmp2_tail_vsd cmp3_tail_vsd cmp4_tail_vsd cmp4_source_vds
print csa_source_margin shaper_tail_margin cmp4_tail_margin
print vgf_v bias_sink_vds csa_out_v x_v copy_vsd
print vx_v vx_loop_mv fold_v csa_ceiling csa_sink_margin pcasc_margin ncasc_margin
print source_id_ua sink_id_ua source_gm_id sink_gm_id
.endc
.end
