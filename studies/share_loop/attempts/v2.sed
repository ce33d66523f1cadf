# As v1, with the pull-down standing current XMPPDB and the fixed range XMNXF of MNX x4
/^XMC1 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMC2 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMCN1 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XMCN2 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XMPPDB /s/ w=2.65u l=4u ng=1$/ w=10.6u l=4u ng=2/
/^XMNXF /s/ w=2.3u l=4u ng=1$/ w=9.2u l=4u ng=2/
