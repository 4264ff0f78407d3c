# xschem batch netlisting flags, read by the Makefile and by tests/test_schematic.py
XSCHEM_FLAGS := -n -s -q -x -r --tcl 'set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}'
