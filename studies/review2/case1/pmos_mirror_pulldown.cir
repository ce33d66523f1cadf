Suggested pull-down, coupled PMOS into an NMOS mirror sinking from VG, tt, 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

VIN vin 0 1.8
VPASSGATE pass_gate 0 1.0

* VOUT FALLS 100 MV IN 1 US, RISES BACK 5 US LATER
VOUT vout 0 PWL(0 1.2 2u 1.2 3u 1.1 8u 1.1 9u 1.2 14u 1.2)

* REPLICA BIAS
* Same resting current and time constant as the NMOS version
IREPLICA replica 0 20n
XMREPLICA replica replica vin vin sg13_hv_pmos w=10u l=1u ng=1
RBIAS replica gate 100Meg

* COUPLED PMOS
CCOUPLE vout gate 1p
XMSENSE mirror gate vin vin sg13_hv_pmos w=10u l=1u ng=1

* NMOS MIRROR SINKING FROM VG
XMDIODE mirror mirror 0 0 sg13_hv_nmos w=2u l=1u ng=1
XMSINK pass_gate mirror 0 0 sg13_hv_nmos w=2u l=1u ng=1

.control
set num_threads=1
set rndseed=1
tran 5n 14u

* CURRENT SUNK FROM VG
let sink_na = -1e9 * i(vpassgate)
let supply_na = -1e9 * i(vin)
let gate_mv = 1e3 * v(gate)
meas tran gate_rest_v find v(gate) at=2u
meas tran supply_rest_na find supply_na at=2u
meas tran sink_rest_na find sink_na at=2u
meas tran sink_after_fall_na find sink_na at=3u
meas tran sink_max_na max sink_na from=2u to=8u
meas tran sink_before_rise_na find sink_na at=8u
meas tran sink_after_rise_na find sink_na at=9u
meas tran sink_min_na min sink_na from=8u to=14u
meas tran gate_swing_fall_mv pp gate_mv from=2u to=3.1u
let change_on_fall_na = sink_after_fall_na - sink_rest_na
let change_on_rise_na = sink_after_rise_na - sink_before_rise_na
print change_on_fall_na change_on_rise_na
.endc
.end
