Node currents of ldo through the slow load ramp

* SOURCES
VIN vin 0 {vdd}
VREF vref 0 0.5
IBIAS vin ibias 1u
VSENSE vout vsense 0

* LOAD
* The ramp of benches/load_ramp.sp, run to 1.3 ms, past the end of the ramp down.
ILOAD vout 0 pwl(0 1m 10u 1m 1.01m 0 2.51m 0 3.51m 1m 3.96m 1m)

xdut vin 0 vout vsense vref ibias ldo

.save v(vout) v(xdut.xcore.vg) v(xdut.xcore.xctrl.ctrl) v(xdut.xcore.xctrl.o1)
.save @n.xdut.xcore.xctrl.xmnx.nsg13_hv_nmos[ids] @n.xdut.xcore.xctrl.xmny.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xamp.xmpd.nsg13_hv_nmos[ids] @n.xdut.xcore.xamp.xmpdd.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xamp.xmt.nsg13_hv_pmos[ids] @n.xdut.xcore.xpass.xmp.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xamp.xpair.xmd1.nsg13_hv_pmos[ids] @n.xdut.xcore.xamp.xpair.xmd2.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xamp.xmn1.nsg13_hv_nmos[ids] @n.xdut.xcore.xamp.xmn2.nsg13_hv_nmos[ids]

.control
set num_threads=1
tran 0.5u 1.3m 0 0.5u

* TABLE
* One line a time point: VOUT, VG, CTRL and O1 in V, then in nA the steering pair's MNX - MNY,
* the pull-down less its copy at the diode, the tail, the sinks' difference MN1 - MN2, the input
* pair's steering MD2 - MD1, and the pass in uA. At VG they add up as (MN1 - MN2) + (MD2 - MD1)
* + (MNX - MNY) - (pull-down - copy).
let vout = v(vout)
let vg = v(xdut.xcore.vg)
let ctrl = v(xdut.xcore.xctrl.ctrl)
let o1 = v(xdut.xcore.xctrl.o1)
let mnx = 1e9 * (@n.xdut.xcore.xctrl.xmnx.nsg13_hv_nmos[ids] - @n.xdut.xcore.xctrl.xmny.nsg13_hv_nmos[ids])
let pulldown = 1e9 * (@n.xdut.xcore.xamp.xmpd.nsg13_hv_nmos[ids] - @n.xdut.xcore.xamp.xmpdd.nsg13_hv_nmos[ids])
let tail = 1e9 * @n.xdut.xcore.xamp.xmt.nsg13_hv_pmos[ids]
let sinks = 1e9 * (@n.xdut.xcore.xamp.xmn1.nsg13_hv_nmos[ids] - @n.xdut.xcore.xamp.xmn2.nsg13_hv_nmos[ids])
let steering = 1e9 * (@n.xdut.xcore.xamp.xpair.xmd2.nsg13_hv_pmos[ids] - @n.xdut.xcore.xamp.xpair.xmd1.nsg13_hv_pmos[ids])
let pass = 1e6 * @n.xdut.xcore.xpass.xmp.nsg13_hv_pmos[ids]
linearize vout vg ctrl o1 mnx pulldown tail sinks steering pass
wrdata currents.txt vout vg ctrl o1 mnx pulldown tail sinks steering pass
.endc
.end
