rail_clamp leakage from a slow supply ramp

* clamp alone, vss at ground
Xdut vdd 0 rail_clamp

* ramp the supply over 7 us, as the whole circuit's function bench does
* That is ten of the slowest corner's 0.66 us trigger time constants, so the trigger follows
* vdd and the clamp stays off.
Vsupply vdd 0 pwl(0 0 7u {vdd})

.control
set num_threads=1
echo "rail_clamp_leakage: ramp to the supply over 7 us"
save v(vdd) v(xdut.trigger) v(xdut.clamp_gate) i(Vsupply)
tran 10n 25u 0 50n

* read the trigger's time constant from its lag behind the ramp
* On a steady ramp the trigger lags vdd by the time constant times the slope.
meas tran ramp_v find v(vdd) at=6.9u
meas tran ramp_trigger_v find v(xdut.trigger) at=6.9u
let trigger_tau_us = (ramp_v - ramp_trigger_v) / (ramp_v / 6.9)
echo "trigger_tau_us = $&trigger_tau_us"

* take the clamp's gate during the ramp, which must stay off
meas tran ramp_gate_v max v(xdut.clamp_gate) from=0 to=7u
let ramp_gate_mv = ramp_gate_v * 1000
echo "ramp_gate_mv = $&ramp_gate_mv"

* average the supply current after settling
* The window opens 13 us after the ramp, when the trigger's charging current has died away.
meas tran supply_charge integ i(Vsupply) from=20u to=25u
let leakage_ua = -supply_charge / 5e-6 * 1e6
meas tran gate_v find v(xdut.clamp_gate) at=25u
meas tran supply_v find v(vdd) at=25u
meas tran trigger_v find v(xdut.trigger) at=25u
let trigger_lag_mv = (supply_v - trigger_v) * 1000
echo "leakage_ua = $&leakage_ua"
echo "gate_v = $&gate_v"
echo "trigger_lag_mv = $&trigger_lag_mv"
.endc
.end
