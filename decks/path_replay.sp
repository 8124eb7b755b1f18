* lutrim $path at the $corner corner, from $export
$models
.temp $temp

vpwr vpwr 0 dc $vdd
vgnd vgnd 0 dc 0

* clock ramp from the clock transition of tcl/path.tcl, and the launch flop's data
$sources

* the exported gates in order with nets joined directly, then their load
$instances
.end
