# Ilbend layout stage: draw one RC-filter macro with Magic's sky130A generators.
# Generated from ilbend/layout/tcl/draw_macro.tcl; the placeholders (at-sign, braces) were filled in by
# ilbend.layout.draw. Run in the output folder as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc draw.tcl
# Nothing here writes below $PDK_ROOT: only our own three cells are saved, into the mag folder,
# and the GDS goes to the output folder. Both paths are relative to the output folder (Magic's cwd).

random seed 20240611
set magdir {@{magdir}}
set gdsfile {@{gdsfile}}
set top {@{top}}

proc ilbend_place {inst llx_um lly_um} {
    # Move a placed instance so that its bounding box lower-left lands at (llx, lly) um.
    select cell $inst
    move to ${llx_um}um ${lly_um}um
    select clear
}

proc ilbend_report {inst} {
    select cell $inst
    puts stdout "ILBEND_BBOX $inst [box values]"
    select clear
}

load $top -silent
cellname filepath $top $magdir
box values 0 0 0 0

# --- the resistor: Magic's snake generator ------------------------------------------------
magic::gencell sky130::@{res_device} R1 @{res_params}
set rescell [instance list celldef R1]
cellname rename $rescell {@{res_cell}}
select cell R1
set bb [box values]
set hw [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005 / 2.0}]
set hh [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005 / 2.0}]
select clear
ilbend_place R1 [format %.3f [expr {@{res_x} - $hw}]] [format %.3f [expr {@{res_y} - $hh}]]
ilbend_report R1

# --- the gate-capacitance load ------------------------------------------------------------
box values 0 0 0 0
magic::gencell sky130::@{load_device} M1 @{load_params}
set loadcell [instance list celldef M1]
cellname rename $loadcell {@{load_cell}}
select cell M1
set bb [box values]
set hw [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005 / 2.0}]
set hh [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005 / 2.0}]
select clear
ilbend_place M1 [format %.3f [expr {@{load_x} - $hw}]] [format %.3f [expr {@{load_y} - $hh}]]
ilbend_report M1

# --- the kit's standard cells (read from the kit, never saved) -----------------------------
@{cells}

# --- routing, ties and ports ----------------------------------------------------------------
@{routes}

@{ports}

# --- save only our own cells, then write GDS ---------------------------------------------------
select clear
cd $magdir
foreach c [list {@{res_cell}} {@{load_cell}} $top] {
    load $c
    cellname filepath $c .
    save $c
    puts stdout "ILBEND_SAVED $c"
}
load $top
select top cell
puts stdout "ILBEND_BBOX $top [box values]"
cd ..
gds write $gdsfile
puts stdout "ILBEND_GDS $gdsfile"
quit -noprompt
