# As v1, with a steering device MNY from VG to XS, its gate at an ideal 0.7 V, and a VG port on ldo_ctrl
# The ideal source VGATEY is a study device only and never goes into a cell.
/^XMC1 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMC2 /s/ w=8u l=1u ng=2$/ w=16u l=2u ng=2/
/^XMCN1 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
/^XMCN2 /s/ w=0.5u l=4u ng=1$/ w=8u l=8u ng=2/
s/^\.subckt ldo_ctrl VIN VSS FB VREF D1 PC NB IBIAS CLB$/& VG/
s/^XCTRL VIN VSS FB VREFS D1 PC NB IBIAS CLB ldo_ctrl$/XCTRL VIN VSS FB VREFS D1 PC NB IBIAS CLB VG ldo_ctrl/
s/^XMNX D1 CTRL XS VSS sg13_hv_nmos w=10.2u l=8u ng=2$/&\nXMNY VG GATEY XS VSS sg13_hv_nmos w=10.2u l=8u ng=2\nVGATEY GATEY VSS 0.7/
