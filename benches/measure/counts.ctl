* ----------------------------------------------------------------------------
* counts.ctl  count voltages of the four bins at given times
* ----------------------------------------------------------------------------
.control

* ------------------------------------------------------------------ input
* read_at holds the read times, and cnt1 to cnt4 carry the counts, 1 mV a
* count, in the current transient plot. A failed let keeps the old value,
* so a missing vector leaves its length at -1 and stops the run.
let reads = -1
let reads = length(read_at)
if reads lt 1
  echo "error: counts needs the read times in vector read_at"
  quit 1
end
let time_points = -1
let time_points = length(time)
if time_points lt 2
  echo "error: counts needs a transient plot"
  quit 1
end
let first_time = time[0]
let last_time = time[time_points - 1]
if (vecmin(read_at) lt first_time) | (vecmax(read_at) gt last_time)
  echo "error: counts has a read time outside the transient"
  quit 1
end

* ------------------------------------------------------------------ levels
* level holds the four bins of the first read, then of the next. Each
* measure starts from a sentinel, since a failed one keeps its old value.
let level = vector(4 * reads)
let read_index = 0
while read_index lt reads
  let at = read_at[read_index]
  let level1 = 1e9
  let level2 = 1e9
  let level3 = 1e9
  let level4 = 1e9
  meas tran level1 find v(cnt1) at=$&at
  meas tran level2 find v(cnt2) at=$&at
  meas tran level3 find v(cnt3) at=$&at
  meas tran level4 find v(cnt4) at=$&at
  if (level1 > 1e8) | (level2 > 1e8) | (level3 > 1e8) | (level4 > 1e8)
    echo "error: counts could not read the bins at $&at s"
    quit 1
  end
  let level[4 * read_index] = level1
  let level[4 * read_index + 1] = level2
  let level[4 * read_index + 2] = level3
  let level[4 * read_index + 3] = level4
  let read_index = read_index + 1
end
.endc
