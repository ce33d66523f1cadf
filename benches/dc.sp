Operating point of the regulator ldo

* SOURCES
VIN vin 0 {vdd}
VREF vref 0 0.5
IBIAS vin ibias 1u
VSENSE vout vsense 0

* LOAD
VLOAD vout load 0
ILOAD load 0 {iload}

xdut vin 0 vout vsense vref ibias ldo

.control
set num_threads=1
op

* OUTPUT
let vout_v = v(vout)
print vout_v

* QUIESCENT CURRENT
* The bias source hangs on VIN, so the input source's current already holds it.
let iq_ua = 1e6 * (-i(vin) - i(vload))
print iq_ua
.endc
.end
