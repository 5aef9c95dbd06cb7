# Ilbend layout stage: LVS of one macro in netgen (batch).
# Generated from ilbend/layout/tcl/lvs_netgen.tcl; every @{...} below was filled in by
# ilbend.layout.lvs. Run in the output folder as:  netgen -batch source lvs.tcl
# Paths are relative to the output folder, and the report is lvs.out: netgen's `lvs` writes no
# report at all when the report's path holds the word "nolog" (netgen.tcl), and reads each netlist
# argument as a Tcl list {file cell}, which a space in the path would split.
# netgen exits 0 whether or not the netlists match: the caller reads the JSON report
# (written beside the text report, with the extension .json).
lvs {@{layout} @{cell}} {@{schematic} @{schematic_cell}} {@{setup}} {@{report}} -json
quit
