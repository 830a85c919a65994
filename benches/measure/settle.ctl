* ----------------------------------------------------------------------------
* settle.ctl  last time the channel is away from its rest
* ----------------------------------------------------------------------------
.control

* ------------------------------------------------------------------ input
* output is the shaper output and final its value at rest, flag1 to flag4
* the hit outputs and rail the supply, all on the time scale of the current
* plot. A failed let keeps the old value, so a missing vector leaves its
* length at -1 and stops the run.
let time_points = -1
let time_points = length(time)
if time_points lt 2
  echo "error: settle needs a transient plot"
  quit 1
end
let output_points = -1
let flag1_points = -1
let flag2_points = -1
let flag3_points = -1
let flag4_points = -1
let output_points = length(output)
let flag1_points = length(flag1)
let flag2_points = length(flag2)
let flag3_points = length(flag3)
let flag4_points = length(flag4)
let short = (output_points ne time_points) + (flag1_points ne time_points) + (flag2_points ne time_points) + (flag3_points ne time_points) + (flag4_points ne time_points)
if short gt 0
  echo "error: settle needs output and flag1 to flag4 on the time scale"
  quit 1
end
let final_points = -1
let rail_points = -1
let final_points = length(final)
let rail_points = length(rail)
if final_points ne 1
  echo "error: settle needs the final value in scalar final"
  quit 1
end
if rail_points ne 1
  echo "error: settle needs the supply in scalar rail"
  quit 1
end
if rail le 0
  echo "error: settle needs a positive supply"
  quit 1
end

* ------------------------------------------------------------------ last time out of band
* Settled means the output within 2 mV of its final value and every flag
* below half the supply.
let flag_level = rail / 2
let away = (abs(output - final) gt 2m) or (flag1 gt flag_level) or (flag2 gt flag_level) or (flag3 gt flag_level) or (flag4 gt flag_level)
if away[time_points - 1] gt 0
  echo "error: the channel has not settled by the end of the run"
  quit 1
end
let settle_us = 1e6 * vecmax(away * time)
.endc
