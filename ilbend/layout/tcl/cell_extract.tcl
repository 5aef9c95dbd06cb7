# Ilbend: extract one kit standard cell with its parasitic capacitances (Magic, its own process).
# Generated from ilbend/layout/tcl/cell_extract.tcl; every @{...} below was filled in by
# ilbend.layout.cell_extract. Run in the run folder as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cell_extract.tcl
# The cell's .mag (or, with no .mag, the kit's GDS) was copied to / read into the run folder first;
# `extract path` sends the .ext file there too. Nothing is saved: no `save`, no `writeall`.
# Paths are relative to the run folder (Magic's cwd).

drc off
set cell {@{cell}}
set rundir {@{rundir}}
set gdsfile {@{gdsfile}}

if {$gdsfile ne ""} {
    gds readonly true
    gds read $gdsfile
    load $cell -silent
} else {
    load [file join $rundir $cell] -silent
}
if {[cellname list self] ne $cell} {
    puts stdout "ILBEND_ERROR cell $cell not loaded"
    quit -noprompt
}
select top cell
expand

extract path $rundir
extract all
puts stdout "ILBEND_EXTRACTED $cell"

# flat subckt, LVS-style device cards (w, l in um as plain numbers; ad/as/pd/ps), every
# capacitor (cthresh 0: wiring to substrate and coupling between nets), no extracted resistance
ext2spice lvs
ext2spice scale off
ext2spice extresist off
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o [file join $rundir @{out_name}]
puts stdout "ILBEND_CELL_NETLIST @{out_name}"
quit -noprompt
