# xschem batch flags, read by the Makefile and by the tests that netlist with xschem
XSCHEM_FLAGS := -n -s -q -x -r
# xschem honours only the last --tcl, so each call passes these settings inside its own one
XSCHEM_TCL := set undo_type memory; set bespice_listen_port {}
