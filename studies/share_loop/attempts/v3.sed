# As v1, with the PMOS cascodes MPC1 and MPC2 fully on, their gates at VSS
/^XMC1 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMC2 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMCN1 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XMCN2 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
s/^XMPC1 D1 PBC S1 VIN /XMPC1 D1 VSS S1 VIN /
s/^XMPC2 VG PBC S2 VIN /XMPC2 VG VSS S2 VIN /
