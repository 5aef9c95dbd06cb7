# A small RC layout for developing and testing extraction and LVS without the macro drawer:
# a snake res_high_po_0p69 (l 5, nx 3, snake 1) whose far end (rfar) drives the gate of an nfet
# W=1 L=1 whose source, drain and body are on VGND.  Ports: rnear rfar VGND.
# Run in the output folder:  magic -dnull -noconsole -rcfile <kit magicrc> devrc.tcl
# Coordinates are internal units (0.005 um).  Set ::devrc_cut 1 (magic -T ... or a wrapper
# script) to cut the rfar wire at the gate (a planted open in the layout).
if {![info exists ::devrc_cut]} {set ::devrc_cut 0}
snap internal
load devrc -silent
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 M1 w 1 l 1
select cell M1
set b [box values]
move [expr {-([lindex $b 0] + [lindex $b 2]) / 2}] [expr {-([lindex $b 1] + [lindex $b 3]) / 2}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 R1 l 5 nx 3 snake 1
select cell R1
set b [box values]
move [expr {2000 - ([lindex $b 0] + [lindex $b 2]) / 2}] [expr {-([lindex $b 1] + [lindex $b 3]) / 2}]
select clear
# nfet source + drain + body (guard ring) -> VGND on metal1
box values -152 -60 260 60 ; paint metal1
box values 226 -60 260 60 ; paint viali
box values -152 -60 -106 60 ; label VGND FreeSans 0 0 0 0 c metal1
port make 3
# rfar: gate top pad up, right, down onto the resistor's bottom-left contact (li + viali + metal1)
if {!$::devrc_cut} {box values -20 132 20 440 ; paint metal1}
box values -20 400 1760 440 ; paint metal1
box values 1720 -900 1760 440 ; paint metal1
box values 1697 -1036 1835 -604 ; paint locali
box values 1720 -900 1760 -700 ; paint viali
box values 1720 -900 1760 -860 ; label rfar FreeSans 0 0 0 0 c metal1
port make 2
# rnear: the resistor's top-right contact
box values 2165 604 2303 1036 ; paint locali
box values 2190 700 2280 900 ; paint viali ; paint metal1
box values 2190 700 2280 740 ; label rnear FreeSans 0 0 0 0 c metal1
port make 1
select clear
save devrc
foreach c [cellname list children devrc] {load $c ; save $c}
load devrc
puts "DEVRC done"
quit -noprompt
