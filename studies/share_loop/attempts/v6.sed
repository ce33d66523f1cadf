# Tail floor doubled to 0.2 uA through MNF
/^XMNF /s/ w=1.1u l=4u ng=1$/ w=2.2u l=4u ng=1/
