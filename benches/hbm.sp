saddlenoise HBM zap at the input pad
.include $ROOT/cells/saddlenoise.spice

* unpowered macro, every pin but the zapped pair open
* zap is the charging voltage in volts, and reference 0 returns the zap through vss with vdd
* open, 1 through vdd with vss open.
.param zap=2000 reference=0
Xdut rfin rfout vdd vss iref test_en det_out imon saddlenoise

* HBM network, 100 pF charged to the zap voltage through 1.5 kohm
* The 5 uH series inductance gives a 10 to 90 % rise of about 7 ns into a short, inside the
* 2 to 10 ns that the standard allows.
Chbm charge ground 100p ic={zap}
Lhbm charge series 5u
Rhbm series rfin 1.5k

* tie the reference pin to the tester's ground and leave the other rail open
Rvss vss tie {reference < 0.5 ? 0.01 : 1e12}
Rvdd vdd tie {reference < 0.5 ? 1e12 : 0.01}
Vreturn tie ground 0
Vground ground 0 0

* leave the other pins open, each with the leakage of a tester's open relay
Rrfout rfout ground 1e9
Riref iref ground 1e9
Rtest test_en ground 1e9
Rdet det_out ground 1e9
Rimon imon ground 1e9

.save v(xdut.xrailclamp.clamp_gate) v(rfin) v(vdd) v(vss) v(xdut.gate) v(xdut.source) v(xdut.xcore.middle) i(vreturn) i(lhbm)

.options klu

.control
set num_threads=1
* start every node of the unpowered macro at zero and the network at its charge
* Run to 1 us, about seven of the network's 150 ns time constants, because the rail rises again
* once the trigger has charged and the clamp lets go while the network still drives a few mA.
* A 0.5 ns step ceiling gave the same figures to four digits and took about a fifth longer.
echo "hbm: transient to 1 us"
tran 0.1n 1u 0 2n uic

* take the greatest excursions of M1 and of the rails
if @rvss[resistance] < 1
  let reference_v = v(vss)
else
  let reference_v = v(vdd)
end
let gate_source = v(xdut.gate) - v(xdut.source)
let gate_drain = v(xdut.gate) - v(xdut.xcore.middle)
let gate_source_v = vecmax(abs(gate_source))
let gate_drain_v = vecmax(abs(gate_drain))
let pad_v = vecmax(abs(v(rfin) - reference_v))
let vdd_v = vecmax(abs(v(vdd) - v(vss)))
let pad_current_a = vecmax(abs(i(lhbm)))
let reference_current_a = vecmax(abs(i(vreturn)))
echo "gate_source_v = $&gate_source_v"
echo "gate_drain_v = $&gate_drain_v"
echo "pad_v = $&pad_v"
echo "vdd_v = $&vdd_v"
echo "pad_current_a = $&pad_current_a"
echo "reference_current_a = $&reference_current_a"
let clamp_gate_v = vecmax(v(xdut.xrailclamp.clamp_gate) - v(vss))
echo "clamp_gate_v = $&clamp_gate_v"
.endc
.end
