lna_core transconductance at 2.45 GHz
.include $ROOT/cells/lna_core.spice

* core alone, its gate resistor and source inductor from the bench
Xdut pad bias gate source cascode drain vdd vss lna_core
Vsupply vdd 0 {vdd}
Vground vss 0 0

* hold the core at 3.8 mA
* The gate takes its DC from the drain through 200 kohm bypassed at its middle and a shift of the
* supply less a typical 0.92 V gate bias, so that the drain settles near the supply.
Icore vdd drain 3.8m
Vshift drain shifted {vdd - 0.92}
Rfeed1 shifted filtered 100k
Cfeed filtered vss 1n
Rfeed2 filtered gate 100k

* load the drain with a low AC impedance and measure its current
Vmeter drain loaded 0
Cload loaded vss 1n

* bias the cascode gate from a bypassed 1.4 V
Vcascode cascode_source 0 1.4
Rcascode cascode_source cascode 1k
Ccascode cascode vss 1n

* add the source inductor, 2.45 nH with its 3.77 ohm loss
Lsource source tail 2.45n
Rsource tail vss 3.77

* drive the pad from 50 ohm, through Cdc and the 0.85 ohm gate resistor
Vsignal signal 0 dc 0 ac 1
Rsignal signal pad 50
Rgate bias gate 0.85

.control
echo "core: operating point"
op
let core_ma = lsource#branch * 1000
let drain_v = v(drain)
let gate_dc_v = v(gate)
print core_ma drain_v gate_dc_v
* show the gate diodes' reverse bias
let reverse_vss_v = v(gate) - v(vss)
let reverse_vdd_v = v(vdd) - v(gate)
print reverse_vss_v reverse_vdd_v
echo "core: ac at 2.45 GHz"
ac lin 1 2.45e9 2.45e9
let gm_ms = abs(i(vmeter) / v(gate)) * 1000
let gate_v = abs(v(gate))
print gm_ms gate_v
* scale the gate swing to a -30 dBm tone, 20 mV peak from 50 ohm open circuit
let tone_peak_v = 0.02 * gate_v
print tone_peak_v
.endc
.end
