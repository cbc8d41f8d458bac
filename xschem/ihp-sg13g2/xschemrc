# Symbols of this kit first, then the block's own and xschem's devices
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file normalize [file join [file dirname [info script]] .. symbols ihp-sg13g2]]
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] ..]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
