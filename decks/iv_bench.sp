* lutrim I-V bench: every device type at every geometry, one dc sweep for all
$models
.temp $temp
.option gmin=1e-15 reltol=1e-9 abstol=1e-16 vntol=1e-9

* bias magnitudes, swept or altered by the control script
vgs gs 0 dc 0
vds ds 0 dc 0
vbs bs 0 dc 0
vdd sup 0 dc $vdd

* n side: source at ground, body below it
egn gn 0 gs 0 1
edn dn 0 ds 0 1
ebn bn 0 bs 0 -1

* p side: source at vdd, gate and drain below it, body above it
egp gp sup gs 0 -1
edp dp sup ds 0 -1
ebp bp sup bs 0 1

$instances
.end
