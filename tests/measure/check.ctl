* ----------------------------------------------------------------------------
* check.ctl  compare one measured value with its known answer
* ----------------------------------------------------------------------------
.control

* got, want and tolerance are vectors and check_name a variable, all set by
* the calling test before it sources this file. A result that was never made
* leaves the error at its start value, so it fails.
let check_error = 1e99
let check_error = abs(got - want)
if check_error gt tolerance
  echo "error: $check_name is $&got, expected $&want within $&tolerance"
  quit 1
end
echo "checked $check_name = $&got"
.endc
