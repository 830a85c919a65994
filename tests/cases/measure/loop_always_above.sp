* ----------------------------------------------------------------------------
* loop_always_above.sp  loop gain above 0 dB everywhere
* ----------------------------------------------------------------------------
* expect: error: no unity-gain crossover

vdummy    a       0       dc 0 ac 1
rdummy    a       0       1

.control
set num_threads=1
ac dec 50 1k 10g
let x = log10(real(frequency))
let magnitude = exp(ln(10) * (100 - 5 * (x - 3)) / 20)
let angle = pi / 180 * (-90)
let loop_true = magnitude * cos(angle) + j(magnitude * sin(angle))
let ratio = 0.2
let tv = loop_true * (1 + ratio) + ratio
let ti = loop_true * (1 + 1/ratio) + 1/ratio
source $ROOT/benches/measure/loop_margin.ctl
echo "measure case done"
.endc
.end
