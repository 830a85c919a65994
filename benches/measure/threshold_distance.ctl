* ----------------------------------------------------------------------------
* threshold_distance.ctl  charge between each peak and its nearest threshold
* ----------------------------------------------------------------------------
.control

* ------------------------------------------------------------------ input
* peak holds the peak heights, depth the depth of every threshold below the
* baseline, both in one unit, and sensor_gain the sensor hit's peak per fC
* in that unit, from the same run. A failed let keeps the old value, so a
* missing vector leaves its length at -1 and stops the run.
let peaks = -1
let thresholds = -1
let gain_points = -1
let peaks = length(peak)
let thresholds = length(depth)
let gain_points = length(sensor_gain)
if peaks lt 1
  echo "error: threshold_distance needs the peak heights in vector peak"
  quit 1
end
if thresholds lt 1
  echo "error: threshold_distance needs the threshold depths in vector depth"
  quit 1
end
if gain_points ne 1
  echo "error: threshold_distance needs one sensor gain in vector sensor_gain"
  quit 1
end
if sensor_gain le 0
  echo "error: threshold_distance needs a positive sensor gain"
  quit 1
end
if vecmin(peak) le 0
  echo "error: threshold_distance needs positive peaks"
  quit 1
end

* ------------------------------------------------------------------ distance to the thresholds
* The gap in volts is referred to the input through the sensor gain, so a
* test charge is judged as a sensor hit of the same peak would be.
let distance = vector(peaks)
let peak_index = 0
while peak_index lt peaks
  let nearest = 1e3
  let threshold_index = 0
  while threshold_index lt thresholds
    let offset = abs(peak[peak_index] - depth[threshold_index]) / sensor_gain
    if offset lt nearest
      let nearest = offset
    end
    let threshold_index = threshold_index + 1
  end
  let distance[peak_index] = nearest
  let peak_index = peak_index + 1
end
let min_distance_fc = vecmin(distance)
.endc
