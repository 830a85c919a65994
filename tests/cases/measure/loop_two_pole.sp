* ----------------------------------------------------------------------------
* loop_two_pole.sp  two poles, 1000 at dc, 10 kHz and 20 MHz
* ----------------------------------------------------------------------------
* expect: pass
* The crossover and margin of T were solved outside ngspice.
* tv and ti are built from T and an impedance ratio so that
* Middlebrook's formula gives T back.

vdummy    a       0       dc 0 ac 1
rdummy    a       0       1

.control
set num_threads=1
ac dec 50 1k 10g
let f = real(frequency)
let loop_true = 1000 / ((1 + j(f/10k)) * (1 + j(f/20meg)))
let ratio = 0.2
let tv = loop_true * (1 + ratio) + ratio
let ti = loop_true * (1 + 1/ratio) + 1/ratio
source $ROOT/benches/measure/loop_margin.ctl

let got = pm
let want = 65.593161
let tolerance = 0.1
set check_name = pm
source $ROOT/tests/measure/check.ctl
let got = fc_mhz
let want = 9.101793
let tolerance = 0.0455
set check_name = fc_mhz
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end
