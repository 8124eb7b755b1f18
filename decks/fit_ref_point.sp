* lutrim direct check: $cell with the $corner card at one table point
$models
.include @card@
.include @netlist@
.temp $temp

vpwr vpwr 0 dc $vdd
vgnd vgnd 0 dc 0

* straight ramp from rail to rail, so its 20-80% slew is the table's transition
vin $pin 0 pwl(0 0 ${start}n 0 ${end}n $vdd)

xcell $ports $cell
cload $output 0 ${load}p
.end
