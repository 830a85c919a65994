* ----------------------------------------------------------------------------
* threshold_distance.ctl  charge between each peak and its nearest threshold
* ----------------------------------------------------------------------------
.control

* ------------------------------------------------------------------ input
* charge holds the injected charges, peak the peak heights measured at them
* and depth the depth of every threshold below the baseline, in the unit of
* peak. A failed let keeps the old value, so a missing vector leaves its
* length at -1 and stops the run.
let peaks = -1
let charge_points = -1
let thresholds = -1
let peaks = length(peak)
let charge_points = length(charge)
let thresholds = length(depth)
if peaks lt 1
  echo "error: threshold_distance needs the peak heights in vector peak"
  quit 1
end
if charge_points ne peaks
  echo "error: threshold_distance needs one charge a peak in vector charge"
  quit 1
end
if thresholds lt 1
  echo "error: threshold_distance needs the threshold depths in vector depth"
  quit 1
end
if vecmin(charge) le 0
  echo "error: threshold_distance needs positive charges"
  quit 1
end
if vecmin(peak) le 0
  echo "error: threshold_distance needs positive peaks"
  quit 1
end

* ------------------------------------------------------------------ distance to the thresholds
* Each peak is referred to the input through its own gain, peak over charge.
let distance = vector(peaks)
let peak_index = 0
while peak_index lt peaks
  let peak_gain = peak[peak_index] / charge[peak_index]
  let nearest = 1e3
  let threshold_index = 0
  while threshold_index lt thresholds
    let offset = abs(charge[peak_index] - depth[threshold_index] / peak_gain)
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
