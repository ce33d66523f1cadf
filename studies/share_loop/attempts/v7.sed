# v1 with the tail floor at 0.4 uA through MNF
/^XMC1 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMC2 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMCN1 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XMCN2 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XMNF /s/ w=1.1u l=4u ng=1$/ w=4.4u l=4u ng=1/
