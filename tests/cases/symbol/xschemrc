# ----------------------------------------------------------------------------
# xschemrc    xschem settings of the symbol test
# ----------------------------------------------------------------------------

# xschem's own labels, sources and capacitors; the symbol under test is placed
# by its full path
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices

# one netlist file for the whole testbench
set netlist_type spice
set flat_netlist 0
set split_files 0
