# project cells and symbols first, then xschem's own devices
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/sym
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set spiceprefix 1
# array instances netlist as NAME_3_ instead of NAME[3], which ngspice cannot alter
set bus_replacement_char {__}
