# The chain's SDF read back onto the linked design, in a session of its own
# Environment: as load_chain.tcl, and LUTRIM_OUT

source [file join [file dirname [info script]] load_chain.tcl]

set out $env(LUTRIM_OUT)
read_sdf $out/chain.sdf
report_annotated_delay > $out/annotated.rpt
report_checks -from [get_pins launch/CLK] -rise_through [get_pins launch/Q] \
  -to [get_pins capture/D] -fields {slew cap} -digits 6 > $out/sdf_rise.rpt
report_checks -from [get_pins launch/CLK] -fall_through [get_pins launch/Q] \
  -to [get_pins capture/D] -fields {slew cap} -digits 6 > $out/sdf_fall.rpt
