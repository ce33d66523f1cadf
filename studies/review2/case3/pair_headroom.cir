PMOS input pair headroom with a weak-inversion tail, ss, -20 C
.lib cornerMOShv.lib mos_ss
.temp -20

VIN vin 0 1.5

* COMMON MODE AT VREF, DRAINS AT THE FOLDING NODES
VCOMMON common 0 0.5
VFOLDING1 drain1 0 0.2
VFOLDING2 drain2 0 0.2

* TAIL MIRROR
* 16/2 um at 0.5 uA gives gm/ID of about 20, the plan's weak inversion
IREFERENCE tailgate 0 0.5u
XMREFERENCE tailgate tailgate vin vin sg13_hv_pmos w=16u l=2u ng=1
XMTAIL tail tailgate vin vin sg13_hv_pmos w=16u l=2u ng=1

* INPUT PAIR
* 4/1 um at 0.25 uA each gives gm/ID of about 20; n-well tied to the common source
XMD1 drain1 common tail tail sg13_hv_pmos w=4u l=1u ng=1
XMD2 drain2 common tail tail sg13_hv_pmos w=4u l=1u ng=1

.control
set num_threads=1
set rndseed=1

* OPERATING POINT AT 1.5 V
op
let vsg_pair = v(tail) - v(common)
let vsd_tail = v(vin) - v(tail)
let tail_ua = 1e6 * (i(vfolding1) + i(vfolding2))
let gm_over_id_pair = @n.xmd1.nsg13_hv_pmos[gm] / @n.xmd1.nsg13_hv_pmos[ids]
let gm_over_id_tail = @n.xmtail.nsg13_hv_pmos[gm] / @n.xmtail.nsg13_hv_pmos[ids]
print vsg_pair vsd_tail tail_ua gm_over_id_pair gm_over_id_tail

* SWEEP VIN DOWN
dc vin 1.8 1.0 -0.002
let tail_ua = 1e6 * (i(vfolding1) + i(vfolding2))
let vsd_tail = v(vin) - v(tail)
meas dc tail_at_1v80_ua find tail_ua at=1.8
meas dc tail_at_1v50_ua find tail_ua at=1.5
meas dc tail_at_1v40_ua find tail_ua at=1.4
meas dc tail_at_1v388_ua find tail_ua at=1.388
meas dc tail_at_1v35_ua find tail_ua at=1.35
meas dc tail_at_1v30_ua find tail_ua at=1.3
meas dc vin_tail_99pct_v when tail_ua=0.495
meas dc vin_tail_95pct_v when tail_ua=0.475
meas dc vin_tail_90pct_v when tail_ua=0.45
meas dc vin_tail_50pct_v when tail_ua=0.25
meas dc vsd_tail_at_95pct_v find vsd_tail when tail_ua=0.475
.endc
.end
