* ----------------------------------------------------------------------------
* csa_loop.spice  CSA loop opened at its input gate, and its analysis
* ----------------------------------------------------------------------------
* The loop is opened between `in` and the input gate with a 0 V source and a
* current source at the gate, so the operating point stays closed. The loop
* gain comes from two AC runs (Middlebrook's double injection). The deck that
* includes this file supplies the fixture, the blocks and cdet.

* ------------------------------------------------------------------ supply and fixture
vdd       vdd    0       dc {vdd}
xfix      vdd 0 in ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi hit1 hit2 hit3 hit4
+ fixture cdet={cdet} ileak=1n

* ------------------------------------------------------------------ loop break
vprobe    gate   in      dc 0 ac 1
iprobe    0      gate    dc 0 ac 0

* ------------------------------------------------------------------ channel with the CSA opened
.include channel_open.spice
xch       vdd 0 in gate xfb xfb ib_csa ib_sh ib_cmp ib_fb vth_hi vth_lo test_hi
+ test_hi 0 hit1 hit2 hit3 hit4
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 channel_open
xtrim     vdd 0
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim_drive

* ------------------------------------------------------------------ analysis
.control
set num_threads=1
save v(gate) v(in) v(xch.csa) i(vprobe)

* voltage injection, then current injection
ac dec 50 1k 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 10g

* voltage and current return ratios
let tv    = -ac1.v(in)/ac1.v(gate)
let iret  = i(vprobe)
let ti    = iret/(1 - iret)

* loop gain, crossover and margin
source $ROOT/benches/measure/loop_margin.ctl
let gain_low = gain[0]
echo "pm_deg = $&pm"
echo "fc_mhz = $&fc_mhz"
echo "loop gain at 1 kHz (dB): $&gain_low"
.endc
