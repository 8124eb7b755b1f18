* lutrim ring oscillator: $count stages of $cell at the $corner corner
$models
.temp $temp

vpwr vpwr 0 dc $vdd
vgnd vgnd 0 dc 0

$instances

* alternating levels, which the odd stage count cannot hold
$initial
.end
