* Start-up hold of the convergence study, drawn by hand
.subckt ldo_hold VIN VSS VG VREF IBIAS
XMHN HD IBIAS VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1
XMHA HD VREF VIN VIN sg13_hv_pmos w=1u l=8u ng=1
XMHA2 HD2 VREF VIN VIN sg13_hv_pmos w=9u l=8u ng=1
XMHF HD HB HD2 VIN sg13_hv_pmos w=1u l=1u ng=1
XMHI1P HB HD VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1
XMHI1N HB HD VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMHI2P HG HB VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1
XMHI2N HG HB VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
XMH VG HG VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
.ends
