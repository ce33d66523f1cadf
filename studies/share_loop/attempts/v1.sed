# Control section inputs MC1/MC2 and load MCN1/MCN2 grown
/^XMC1 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMC2 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMCN1 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XMCN2 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
