* ----------------------------------------------------------------------------
* loop_margin.ctl  phase margin and crossover of a loop gain
* ----------------------------------------------------------------------------
.control

* ------------------------------------------------------------------ return ratios
* A failed let keeps the old value, so a missing vector leaves its length at
* -1 and the run is stopped here rather than measuring a stale loop.
let tv_points = -1
let ti_points = -1
let tv_points = length(tv)
let ti_points = length(ti)
if tv_points lt 2
  echo "error: loop_margin needs the voltage return ratio in vector tv"
  quit 1
end
if ti_points ne tv_points
  echo "error: loop_margin needs the current return ratio in vector ti, as long as tv"
  quit 1
end

* ------------------------------------------------------------------ loop gain
* Middlebrook's double injection
let loop  = (tv*ti - 1)/(tv + ti + 2)
let gain  = db(loop)
let phase = 180/pi*cph(loop)

* ------------------------------------------------------------------ crossover
* A loop gain that rises through 0 dB again would hide a second crossover, so
* the margin is taken at the first and the last one and the smaller is kept.
let fc = -1
let fc_last = -1
meas ac fc when gain=0 fall=1
meas ac fc_last when gain=0 fall=last
if fc le 0
  echo "error: no unity-gain crossover of the loop gain"
  quit 1
end
if fc_last le 0
  echo "error: no last unity-gain crossover of the loop gain"
  quit 1
end

* ------------------------------------------------------------------ margin
let phase_first = 1e9
let phase_last = 1e9
meas ac phase_first find phase at=$&fc
meas ac phase_last find phase at=$&fc_last
if phase_first ge 1e9
  echo "error: no phase at the first crossover"
  quit 1
end
if phase_last ge 1e9
  echo "error: no phase at the last crossover"
  quit 1
end
let pm = 180 + phase_first
if phase_last lt phase_first
  let pm = 180 + phase_last
  let fc = fc_last
end
let fc_mhz = fc/1e6
.endc
