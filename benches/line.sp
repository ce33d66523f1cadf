Line regulation of the regulator ldo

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

* SWEEP OF THE INPUT
dc vin 1.5 3.3 0.01

* OUTPUT SPREAD
let vout_spread_v = vecmax(v(vout)) - vecmin(v(vout))
let line_mv_per_v = 1e3 * vout_spread_v / 1.8
print line_mv_per_v
.endc
.end
