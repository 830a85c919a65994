* ----------------------------------------------------------------------------
* loop_worst_first.sp  two crossovers, the smaller margin at the first
* ----------------------------------------------------------------------------
* expect: pass
* Gain falls through 0 dB at 10^5.01 Hz, rises at 10^6.01 Hz and falls
* again at 10^7.01 Hz. The phase is -145 degrees at the first crossover
* and -125 degrees at the last.

vdummy    a       0       dc 0 ac 1
rdummy    a       0       1

.control
set num_threads=1
ac dec 50 1k 10g
let x = log10(real(frequency))
let magnitude = exp(ln(10) * (-4 * (x - 5.01) * (x - 6.01) * (x - 7.01)) / 20)
let angle = pi / 180 * (-135 + 10 * (x - 6.01))
let loop_true = magnitude * cos(angle) + j(magnitude * sin(angle))
let ratio = 0.2
let tv = loop_true * (1 + ratio) + ratio
let ti = loop_true * (1 + 1/ratio) + 1/ratio
source $ROOT/benches/measure/loop_margin.ctl

let got = pm
let want = 35
let tolerance = 0.1
set check_name = pm
source $ROOT/tests/measure/check.ctl
let got = fc_mhz
let want = 0.102329
let tolerance = 0.000512
set check_name = fc_mhz
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end
