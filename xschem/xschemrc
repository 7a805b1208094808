# ---------------------------------------------------------------------------
# xschemrc  xschem set-up for the dhatu-drive leaves
# ---------------------------------------------------------------------------
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[pwd]
set netlist_type spice
