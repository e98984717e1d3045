# xschem set-up for the leaf cells: the kit has no symbols, so cells/sym holds ours
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(SIESLICE_CELLS)
set top_is_subckt 1
set spiceprefix 1
