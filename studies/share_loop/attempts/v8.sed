# The solver's own sizing with the tail floor at 0.2 uA and the control inputs and mirror of v1
/^XCFF /s/ w=10.25u l=10.25u$/ w=11.4u l=11.4u/
/^XMD[12] /s/ w=28.8u l=2u ng=8$/ w=31.6u l=2u ng=8/
/^XMDUMMY[1-4] /s/ w=7.2u l=2u ng=2$/ w=7.9u l=2u ng=2/
/^XMT /s/ w=69.3u l=1u ng=7$/ w=69.65u l=1u ng=7/
/^XMP[12] /s/ w=51.9u l=1u ng=6$/ w=52.2u l=1u ng=6/
/^XCC /s/ w=19.1u l=19.1u$/ w=22.3u l=22.3u/
/^XMC[12] /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMCN[12] /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XCM /s/ w=78.35u l=78.35u$/ w=41.5u l=41.5u/
/^XMNF /s/ w=1.1u l=4u ng=1$/ w=2.15u l=4u ng=1/
/^XMPB /s/ w=69.3u l=1u ng=7$/ w=69.65u l=1u ng=7/
/^XMPB[23] /s/ w=17.4u l=1u ng=2$/ w=17.5u l=1u ng=2/
