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

* OUTPUT AT 1.5 V
* Each op opens a plot of its own. Copy what the search needs into the const plot, which
* every plot reads, and destroy the op plot.
alter vin dc = 1.5
op
set result = $curplot
setplot const
let vout_top = {$result}.v(vout)
destroy $result
let vout_point = vout_top - 0.012
let vin_last = 1.5
let vout_last = vout_top
let found = 0

* SEARCH DOWN TO 1.0 V
* Stop at the first step past the point, because the ideal load drives a collapsed output
* far negative and the operating point may then fail.
repeat 250
  let vin_now = vin_last - 0.002
  alter vin dc = $&vin_now
  op
  set result = $curplot
  setplot const
  let vout_now = {$result}.v(vout)
  destroy $result
  if vout_now < vout_point
    let found = 1
    break
  end
  let vin_last = vin_now
  let vout_last = vout_now
end

* DROPOUT AT THE POINT
* A search that reaches the floor prints no figure and quits with status 1, so the run gives no value.
if found = 0
  echo "VOUT stayed within 12 mV of its value at 1.5 V down to an input of 1.0 V"
  quit 1
end
let vin_point = vin_last + (vin_now - vin_last) * (vout_point - vout_last) / (vout_now - vout_last)
let dropout_mv = 1e3 * (vin_point - vout_point)
print dropout_mv
.endc
.end
