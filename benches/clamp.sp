esd_clamp pad capacitance at 2.45 GHz

* clamp alone, supply ideal and vss at ground
Xdut pad vdd 0 esd_clamp
Vsupply vdd 0 {vdd}

* drive the pad from a small source through 50 ohm
Vdrive source 0 dc 0 ac 1m
Rsource source pad 50

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
* take the pad admittance from the source resistor's current
let admittance = (v(source) - v(pad)) / 50 / v(pad)
let omega = 2 * pi * 2.45e9
let cp_ff = imag(admittance) / omega * 1e15
let rp_kohm = 1 / real(admittance) / 1000
echo "cp_ff = $&cp_ff"
echo "rp_kohm = $&rp_kohm"
.endc
.end
