# Ilbend OpenSTA run (OpenSTA 3.1). ilbend.signoff.sta puts this text after a preamble that sets the
# ilb_* variables (files by their paths relative to the work folder, where OpenSTA runs):
#   ilb_liberty  list of Liberty files         ilb_verilog  list of Verilog files
#   ilb_top      top module to link            ilb_sdc      SDC file (the spec's constraints)
#   ilb_dcalc    delay calculator or ""        ilb_spef     SPEF file or ""
#   ilb_sdf      SDF file or ""                ilb_from / ilb_to  path ports
#   ilb_out      directory for the reports     ilb_nets  nets to report_net (SPEF nets)
# Order matters in OpenSTA 3.1: the delay calculator is set before anything updates timing, and no
# define_scene is used (a set_load given before define_scene is lost), so the default scene is timed.
foreach lib $ilb_liberty { read_liberty $lib }
foreach v $ilb_verilog { read_verilog $v }
link_design $ilb_top
if { $ilb_dcalc != "" } { set_delay_calculator $ilb_dcalc }
if { $ilb_spef != "" } { read_spef $ilb_spef }
if { $ilb_sdf != "" } { read_sdf $ilb_sdf }
read_sdc $ilb_sdc

puts "ILB-BEGIN annotation"
if { $ilb_spef != "" } { report_parasitic_annotation -report_unannotated }
puts "ILB-END annotation"
foreach net $ilb_nets {
  puts "ILB-BEGIN net $net"
  report_net -digits 6 $net
  puts "ILB-END net $net"
}
if { $ilb_sdf != "" } {
  puts "ILB-BEGIN sdf"
  report_annotated_delay -cell -net -report_unannotated
  puts "ILB-END sdf"
}
foreach edge {rise fall} {
  puts "ILB-BEGIN path $edge"
  report_checks -${edge}_from [get_ports $ilb_from] -to [get_ports $ilb_to] -path_delay max -digits 6 -fields {input_pins}
  puts "ILB-END path $edge"
}
puts "ILB-BEGIN checks"
report_check_types -max_slew -max_capacitance -violators -digits 4
puts "ILB-END checks"
