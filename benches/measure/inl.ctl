* ----------------------------------------------------------------------------
* inl.ctl  integral nonlinearity of peak against charge
* ----------------------------------------------------------------------------
.control

* ------------------------------------------------------------------ input
* charge holds the injected charges in rising order and peak the peaks
* measured at them. A failed let keeps the old value, so a missing vector
* leaves its length at -1 and stops the run.
let charge_points = -1
let peak_points = -1
let charge_points = length(charge)
let peak_points = length(peak)
if charge_points lt 3
  echo "error: inl needs at least three charges in vector charge"
  quit 1
end
if peak_points ne charge_points
  echo "error: inl needs one peak a charge in vector peak"
  quit 1
end
let full_scale = peak[peak_points - 1]
if full_scale le 0
  echo "error: inl needs a positive peak at the largest charge"
  quit 1
end

* ------------------------------------------------------------------ best straight line
let charge_mean = mean(charge)
let peak_mean   = mean(peak)
let charge_var  = mean((charge - charge_mean) * (charge - charge_mean))
if charge_var le 0
  echo "error: inl needs at least two different charges"
  quit 1
end
let slope    = mean((charge - charge_mean) * (peak - peak_mean)) / charge_var
let residual = peak - (peak_mean + slope * (charge - charge_mean))
let inl_pct  = 100 * vecmax(abs(residual)) / full_scale
.endc
