Input offset of ldo_pair with the kit's mismatch models, one seed, tt, 27 C
.lib cornerMOShv.lib mos_tt_mismatch
.include ldo_pair.spice
.temp 27

* TAIL AND REFERENCE
ITAIL 0 tail 1u
VREF inp 0 0.5

* DRAINS HELD AT THE GATE VOLTAGE
VDRAIN1 d1 0 0.5
VDRAIN2 d2 0 0.5

* NULLING LOOP
* BNULL moves INN by 1 mV for each pA of difference between the drain currents, within 100 mV of VREF.
* Keep the tanh bound, because an unbounded loop starting from 0 V settles on a false solution with INN hundreds of volts high.
BNULL inn 0 V = v(inp) + 0.1 * tanh(1e10 * (i(vdrain1) - i(vdrain2)))

XPAIR tail inn inp d1 d2 0 ldo_pair

.control
set num_threads=1

* DRAW THIS SEED
* Reseed from rndseed with setseed and parse again with mc_source, because the circuit was parsed
* before this block ran and setting rndseed alone redraws nothing.
set rndseed=1
setseed
mc_source

* OFFSET AT BALANCE
op
let offset_uv = 1e6 * (v(inn) - v(inp))
let residual_pa = 1e12 * (i(vdrain1) - i(vdrain2))
let tail_v = v(tail)

* DRAWN MISMATCH OF BOTH DEVICES
let delvto_md1_uv = 1e6 * @n.xpair.xmd1.nsg13_hv_pmos[delvto]
let delvto_md2_uv = 1e6 * @n.xpair.xmd2.nsg13_hv_pmos[delvto]
let factuo_md1_ppm = 1e6 * (@n.xpair.xmd1.nsg13_hv_pmos[factuo] - 1)
let factuo_md2_ppm = 1e6 * (@n.xpair.xmd2.nsg13_hv_pmos[factuo] - 1)
let length_md1_nm = 1e9 * @n.xpair.xmd1.nsg13_hv_pmos[l]
let length_md2_nm = 1e9 * @n.xpair.xmd2.nsg13_hv_pmos[l]
print offset_uv residual_pa tail_v
print delvto_md1_uv delvto_md2_uv factuo_md1_ppm factuo_md2_ppm length_md1_nm length_md2_nm
.endc
.end
