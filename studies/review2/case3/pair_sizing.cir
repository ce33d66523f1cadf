Pair and tail sizes for gm/ID of about 20, sg13_hv_pmos, ss, -20 C
.lib cornerMOShv.lib mos_ss
.temp -20

VIN vin 0 1.5

* PAIR CANDIDATES AT 0.25 UA, L = 1 UM
IPAIR2 pair2 0 0.25u
XMPAIR2 pair2 pair2 vin vin sg13_hv_pmos w=2u l=1u ng=1
IPAIR4 pair4 0 0.25u
XMPAIR4 pair4 pair4 vin vin sg13_hv_pmos w=4u l=1u ng=1
IPAIR10 pair10 0 0.25u
XMPAIR10 pair10 pair10 vin vin sg13_hv_pmos w=10u l=1u ng=1

* TAIL CANDIDATES AT 0.5 UA, L = 2 UM
ITAIL8 tail8 0 0.5u
XMTAIL8 tail8 tail8 vin vin sg13_hv_pmos w=8u l=2u ng=1
ITAIL16 tail16 0 0.5u
XMTAIL16 tail16 tail16 vin vin sg13_hv_pmos w=16u l=2u ng=1

.control
set num_threads=1
set rndseed=1
op
let gm_over_id_pair_w2 = @n.xmpair2.nsg13_hv_pmos[gm]/0.25u
let gm_over_id_pair_w4 = @n.xmpair4.nsg13_hv_pmos[gm]/0.25u
let gm_over_id_pair_w10 = @n.xmpair10.nsg13_hv_pmos[gm]/0.25u
let gm_over_id_tail_w8 = @n.xmtail8.nsg13_hv_pmos[gm]/0.5u
let gm_over_id_tail_w16 = @n.xmtail16.nsg13_hv_pmos[gm]/0.5u
let vsg_pair_w2 = v(vin) - v(pair2)
let vsg_pair_w4 = v(vin) - v(pair4)
let vsg_pair_w10 = v(vin) - v(pair10)
let cgg_pair_w4_ff = 1e15*@n.xmpair4.nsg13_hv_pmos[cgg]
print gm_over_id_pair_w2 gm_over_id_pair_w4 gm_over_id_pair_w10
print gm_over_id_tail_w8 gm_over_id_tail_w16
print vsg_pair_w2 vsg_pair_w4 vsg_pair_w10 cgg_pair_w4_ff
.endc
.end
