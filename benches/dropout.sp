Dropout of the regulator ldo

* SOURCES
VIN vin 0 {vdd}
VREF vref 0 0.5
IBIAS vin ibias 1u
VSENSE vout vsense 0

* LOAD
ILOAD vout 0 {iload}

xdut vin 0 vout vsense vref ibias ldo

.control
set num_threads=1

* SWEEP DOWN FROM 1.5 V
* The sweep ends at 1.2 V, where the pass is fully on and the output still stands near the
* input, so the ideal load keeps its compliance. Each step starts from the one above it.
dc vin 1.5 1.2 -1m

* FIRST STEP PAST THE POINT
let vout_point = v(vout)[0] - 0.012
let steps = length(v(vout))
let index = 0
let found = 0
repeat $&steps
  if v(vout)[index] < vout_point
    let found = 1
    break
  end
  let index = index + 1
end

* DROPOUT AT THE POINT
* A sweep that never reaches the point prints no figure and quits with status 1, so the run gives no value.
if found = 0
  echo "VOUT stayed within 12 mV of its value at 1.5 V down to an input of 1.2 V"
  quit 1
end
let above = index - 1
let vin_last = v(vin)[above]
let vin_now = v(vin)[index]
let vout_last = v(vout)[above]
let vout_now = v(vout)[index]
let vin_point = vin_last + (vin_now - vin_last) * (vout_point - vout_last) / (vout_now - vout_last)
let dropout_mv = 1e3 * (vin_point - vout_point)
print dropout_mv
.endc
.end
