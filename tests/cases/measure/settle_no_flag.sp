* ----------------------------------------------------------------------------
* settle_no_flag.sp  missing flag3 vector
* ----------------------------------------------------------------------------
* expect: error: settle needs output and flag1 to flag4

voutput   output_node 0 dc 0.7
vflag1    flag1_node  0 dc 0
vflag2    flag2_node  0 dc 0
vflag3    flag3_node  0 dc 0
vflag4    flag4_node  0 dc 0

.control
set num_threads=1
tran 10n 20u 0 10n
let output = v(output_node)
let flag1 = v(flag1_node)
let flag2 = v(flag2_node)
let flag4 = v(flag4_node)
let final = 0.7
let rail = 1.8
source $ROOT/benches/measure/settle.ctl
echo "measure case done"
.endc
.end
