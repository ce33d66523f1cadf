Load ramp of the regulator ldo

* SOURCES
VIN vin 0 {vdd}
VREF vref 0 0.5
IBIAS vin ibias 1u
VSENSE vout vsense 0

* LOAD
* 1 mA to 0 from 10 us to 1.01 ms, held at 0 until 2.51 ms, back to 1 mA at 3.51 ms, and
* 0.45 ms after that.
ILOAD vout 0 pwl(0 1m 10u 1m 1.01m 0 2.51m 0 3.51m 1m 3.96m 1m)

xdut vin 0 vout vsense vref ibias ldo

.control
set num_threads=1

* The steps are held to 0.5 us so that an excursion that rises within 40 us is resolved
* anywhere in the 3.96 ms.
tran 0.5u 3.96m 0 0.5u

* EXTREMES
meas tran peak_v max v(vout) from=10u to=3.96m
meas tran min_v min v(vout) from=10u to=3.96m
print peak_v
print min_v
.endc
.end
