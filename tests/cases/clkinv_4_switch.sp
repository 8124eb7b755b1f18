* clkinv_4 pin A charged and discharged through ideal switches
$models
.include "$netlist"
.temp $temp

vpwr vpwr 0 dc $vdd
vgnd vgnd 0 dc 0

* switches, break before make
* Both switches open for 0.1 ns at each change, because a moment with both closed would
* draw charge from vhigh straight into vlow.
vhigh high 0 dc $vdd
vlow low 0 dc 0
vup up 0 pulse(0 1 2n 1p 1p 10n 40n)
vdown down 0 pulse(1 0 1.9n 1p 1p 10.2n 40n)
sup high a up 0 ideal
sdown low a down 0 ideal

* At 1 ohm the current spike lasts some 10 fs and the integral comes out about 3% high,
* so we keep the edge near 1 ps, still far faster than the cell.
.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e12

xcell a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_4
cload y 0 $load

.tran 1p 22n
.meas tran q_rise integ i(vhigh) from=1.95n to=11.95n
.meas tran q_fall integ i(vlow) from=12.05n to=22n
.end
