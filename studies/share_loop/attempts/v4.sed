# As v1, with a PMOS clamp MCLO from O1 to VSS in ldo_ctrl
/^XMC1 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMC2 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMCN1 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XMCN2 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
s/^XMCLP .*/&\nXMCLO VSS VSS O1 O1 sg13_hv_pmos w=1u l=4u ng=1/
