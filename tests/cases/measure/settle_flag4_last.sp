* ----------------------------------------------------------------------------
* settle_flag4_last.sp  flag4 falls last
* ----------------------------------------------------------------------------
* expect: pass

voutput   output_node 0 pwl(0 0.6 4u 0.7)
vflag1    flag1_node  0 dc 0
vflag2    flag2_node  0 dc 0
vflag3    flag3_node  0 dc 0
vflag4    flag4_node  0 pwl(0 0 3u 0 3.01u 1.8 8u 1.8 8.01u 0)

.control
set num_threads=1
tran 10n 20u 0 10n
let output = v(output_node)
let flag1 = v(flag1_node)
let flag2 = v(flag2_node)
let flag3 = v(flag3_node)
let flag4 = v(flag4_node)
let final = 0.7
let rail = 1.8
source $ROOT/benches/measure/settle.ctl

let got = settle_us
let want = 8.005
let tolerance = 0.01
set check_name = settle_us
source $ROOT/tests/measure/check.ctl
echo "measure case done"
.endc
.end
