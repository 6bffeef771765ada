# varclk's xschem set-up: the project's own device symbols first, then xschem's stock library
# (pins, labels, ideal R and C).
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set top_is_subckt 1
