# Ilbend layout stage: extract one macro with Magic (its own process; never the DRC process).
# Generated from ilbend/layout/tcl/extract_macro.tcl; every @{...} below was filled in by
# ilbend.layout.extract. Run in the output folder as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# Nothing is saved: no `save`, no `writeall`. `extract path` sends every .ext file (the kit's
# standard cells' too) to the output folder, never next to the cells. Paths are relative to the
# output folder (Magic's cwd).

drc off
set magdir {@{magdir}}
set gdsfile {@{gdsfile}}
set top {@{top}}
set outdir {@{outdir}}

if {$magdir ne ""} {
    addpath $magdir
    load [file join $magdir $top] -silent
} else {
    gds readonly true
    gds read $gdsfile
    load $top -silent
}
if {[cellname list self] ne $top} {
    puts stdout "ILBEND_ERROR top cell $top not loaded"
    quit -noprompt
}
select top cell
expand
puts stdout "ILBEND_BBOX $top [box values]"

extract path $outdir
extract all
puts stdout "ILBEND_EXTRACTED $top"

# netlist for LVS: hierarchical, no parasitics
ext2spice lvs
ext2spice -o [file join $outdir @{lvs_name}]
puts stdout "ILBEND_LVS_NETLIST @{lvs_name}"

# parasitic netlist: flat, every capacitor (cthresh 0), no extresist
ext2spice default
ext2spice scale off
ext2spice extresist off
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o [file join $outdir @{pex_name}]
puts stdout "ILBEND_PEX_NETLIST @{pex_name}"

# the same parasitics kept in their cells: the top subckt holds the macro's own wiring
ext2spice hierarchy on
ext2spice -o [file join $outdir @{pexh_name}]
puts stdout "ILBEND_PEXH_NETLIST @{pexh_name}"
quit -noprompt
