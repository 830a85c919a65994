* ----------------------------------------------------------------------------
* misbinned.ctl  hits counted in a wrong bin or not at all
* ----------------------------------------------------------------------------
.control

* ------------------------------------------------------------------ input
* final_level and early_level hold the count voltages of every bin at the
* end and before the first hit, 1 mV a count, and expected the counts that
* belong in each bin. A failed let keeps the old value, so a missing vector
* leaves its length at -1 and stops the run.
let bins = -1
let early_bins = -1
let expected_bins = -1
let bins = length(final_level)
let early_bins = length(early_level)
let expected_bins = length(expected)
if bins lt 1
  echo "error: misbinned needs the final count voltages in vector final_level"
  quit 1
end
if early_bins ne bins
  echo "error: misbinned needs one early count voltage a bin in vector early_level"
  quit 1
end
if expected_bins ne bins
  echo "error: misbinned needs one expected count a bin in vector expected"
  quit 1
end

* ------------------------------------------------------------------ counts
* The levels are whole millivolts, so one more than a quarter count away from
* a whole count or below zero is a broken read rather than a count.
let count = floor(1000 * final_level + 0.5)
let early_count = floor(1000 * early_level + 0.5)
let final_off = vecmax(abs(1000 * final_level - count))
let early_off = vecmax(abs(1000 * early_level - early_count))
if final_off gt 0.25
  echo "error: a final count voltage is not a whole number of millivolts"
  quit 1
end
if early_off gt 0.25
  echo "error: an early count voltage is not a whole number of millivolts"
  quit 1
end
if vecmin(count) lt 0
  echo "error: a final count voltage is negative"
  quit 1
end
if vecmin(early_count) lt 0
  echo "error: an early count voltage is negative"
  quit 1
end

* ------------------------------------------------------------------ misbinned hits
* A hit in a wrong bin moves two counts and a missed or doubled hit one, so
* half the sum of both is the number of hits that went wrong. ngspice has no
* sum, so every sum is a mean times the length, rounded back to whole counts.
let early = floor(mean(early_count) * bins + 0.5)
let count_error = count - expected
let spread = floor(mean(abs(count_error)) * bins + 0.5)
let net = abs(floor(mean(count_error) * bins + 0.5))
let misbinned = (spread + net) / 2 + early
.endc
