# Flop-to-flop path of designs/chain.v on one corner's libraries
# Environment: as load_chain.tcl, and LUTRIM_SUBCKT, LUTRIM_OUT

source [file join [file dirname [info script]] load_chain.tcl]

set out $env(LUTRIM_OUT)
set launch [get_pins launch/CLK]
set capture [get_pins capture/D]

# the path, each sense of Q
report_checks -from $launch -rise_through [get_pins launch/Q] -to $capture \
  -fields {slew cap} -digits 6 > $out/path_rise.rpt
report_checks -from $launch -fall_through [get_pins launch/Q] -to $capture \
  -fields {slew cap} -digits 6 > $out/path_fall.rpt

# every arc of the path, in order
set arcs [open $out/arcs.txt w]
set from $launch
set count 0
set path [lindex [find_timing_paths -from $launch -rise_through [get_pins launch/Q] \
  -to $capture] 0]
foreach point [get_property $path points] {
  set pin [get_property $point pin]
  if { [get_property $pin direction] == "output" } {
    incr count
    report_dcalc -from $from -to $pin -digits 6 > $out/dcalc_$count.rpt
    puts $arcs "$count [get_full_name $from] [get_full_name $pin]"
  } else {
    set from $pin
  }
}
close $arcs

write_sdf -digits 6 -no_timestamp -no_version $out/chain.sdf

# The export is read for its instance order alone, so it takes the cells' port lines
# and an empty model file. With the kit's SPICE this build stops with error 1605.
write_path_spice -path_args [list -from launch/CLK -rise_through launch/Q -to capture/D] \
  -spice_file $out/export_rise -lib_subckt_file $env(LUTRIM_SUBCKT) \
  -model_file $out/models.sp -power VPWR -ground VGND -simulator ngspice
write_path_spice -path_args [list -from launch/CLK -fall_through launch/Q -to capture/D] \
  -spice_file $out/export_fall -lib_subckt_file $env(LUTRIM_SUBCKT) \
  -model_file $out/models.sp -power VPWR -ground VGND -simulator ngspice
