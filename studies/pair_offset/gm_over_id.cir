gm/ID of one ldo_pair device at 0.5 uA, source at 1.5 V, drain at the gate, tt, 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

VSOURCE source 0 1.5
IBIAS gate 0 0.5u
XM1 gate gate source source sg13_hv_pmos w=28.8u l=2u ng=8

.control
set num_threads=1
op

* READ THROUGH THE INNER PSP INSTANCE
let drain_current_a = -i(vsource)
let gm_s = @n.xm1.nsg13_hv_pmos[gm]
let gm_over_id = gm_s / drain_current_a
let source_gate_v = v(source) - v(gate)
let threshold_v = @n.xm1.nsg13_hv_pmos[vth]
print drain_current_a gm_s gm_over_id source_gate_v threshold_v
.endc
.end
