# LIBRARIES
# Our cells first, then xschem's pins and labels, then the kit's devices where the kit keeps them
if {![info exists env(PDK_ROOT)]} {
  puts stderr "xschemrc: PDK_ROOT is not set, so the kit's symbols cannot be found"
  exit 1
}
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/symbols
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/sg13g2_pr

# NETLIST
# ldo_core as a subcircuit, as cells/ldo_core.spice holds it
set top_is_subckt 1

# DRAWING
set dark_colorscheme 0
# The kit's symbols print sizes on layer 13 and pin letters on layer 7. We hide both, because the
# sizes come from the solver and would go stale, and the letters crowd a block drawing. The
# drawing of ldo_core holds only our own cells today, so the kit's symbols are found but unused.
set enable_layer(7) 0
set enable_layer(13) 0
