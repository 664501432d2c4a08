rail_clamp at a 2 kV HBM peak current

* clamp alone and unpowered, vss at ground
Xdut vdd 0 rail_clamp

* force the zap's peak into vdd
* The pulse holds 1.33 A for 100 ns after a 4 ns rise, as a 2 kV zap's peak through 1.5 kohm.
Izap 0 vdd pwl(0 0 1n 0 5n 1.33 105n 1.33 109n 0)

.control
set num_threads=1
echo "rail_clamp: zap of 1.33 A for 100 ns"
save v(vdd) v(xdut.trigger) v(xdut.clamp_gate)
tran 20p 120n 0 50p

* read the clamp during the pulse
meas tran clamp_v max v(vdd) from=1n to=105n
meas tran clamp_end_v find v(vdd) at=105n
meas tran gate_v find v(xdut.clamp_gate) at=105n
meas tran gate_low_v min v(xdut.clamp_gate) from=10n to=105n
meas tran trigger_v find v(xdut.trigger) at=105n
echo "clamp_v = $&clamp_v"
echo "clamp_end_v = $&clamp_end_v"
echo "gate_v = $&gate_v"
echo "gate_low_v = $&gate_low_v"
echo "trigger_v = $&trigger_v"
.endc
.end
