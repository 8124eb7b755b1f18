* lutrim flop probes: $cell at the $corner corner, every input a PWL source
$models
.temp $temp

vpwr vpwr 0 dc $vdd
vgnd vgnd 0 dc 0

* inputs, altered by the control script for each probe
$sources

xcell $ports $cell
cload $output 0 1f
.end
