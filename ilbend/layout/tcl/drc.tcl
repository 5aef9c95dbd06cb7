# Ilbend layout stage: Magic DRC of one macro, in a Magic process of its own (never the one
# that extracts: after drc(full) the width-conditional device rules stop matching there).
# Filled in by ilbend.layout.drc from ilbend/layout/tcl/drc.tcl. Writes nothing but stdout.
@{read}
load {@{top}} -silent
drc style drc(full)
# Each kit cell alone shows tap faults that its row's tap cells cure, so check the macro flat.
flatten {@{flat}}
load {@{flat}}
select top cell
drc check
drc catchup
select top cell
set total 0
foreach {rule boxes} [drc listall why] {
    set n [llength $boxes]
    incr total $n
    set first [lindex $boxes 0]
    puts stdout "ILBEND_DRC_RULE $n [list $rule] $first"
}
puts stdout "ILBEND_DRC_TOTAL $total"
quit -noprompt
