#------------------------------------------------------------------------------
# standby_wires.tcl  wire loads of the clock tree netlist, estimated
#------------------------------------------------------------------------------
# Run by the stock flow's own 'make run' (benches/standby_logic.tcl), so the
# platform's layer RC is that of the flow. Writes WIRES_FILE, one SPEF a
# corner, from the placement after clock tree synthesis.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 4_cts.odb 4_cts.sdc
estimate_parasitics -placement -spef_file $::env(WIRES_FILE)
exit
