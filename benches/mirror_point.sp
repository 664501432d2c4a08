bias_mirror operating point
* Feed the mirror from the chip's bias generator and load it as the core does.

* block under test
Xdut iref bias cascode vdd vss bias_mirror

* supply and ground through the bond wires' resistance
Vsupply board_vdd 0 {vdd}
Rsupply board_vdd vdd 0.1
Rground vss 0 0.1

* reference current from the chip's bias generator, 200 kohm output resistance
Iref board_vdd iref 1.9m
Rgenerator board_vdd iref 200k

* core loads, gates only, M1's on bias and M2's and the replica's on cascode
Cgates bias vss 200f
Ccascode cascode vss 300f

.control
echo "mirror_point: operating point"
op
* read the diode's gate, drain and source and the cascode gate
let bias_v = v(bias) - v(vss)
let drop_v = v(xdut.drop) - v(vss)
let degenerate_mv = (v(xdut.degenerate) - v(vss)) * 1000
let cascode_v = v(cascode) - v(vss)
* current into the diode, the bench's 1.9 mA and the generator's leak
let diode_ma = 1.9 + (v(board_vdd) - v(iref)) / 200k * 1000
* print the figures only for a point where the diode takes the reference and is saturated,
* because a failed operating point becomes a transient one with no message
if (diode_ma > 1.85) & (diode_ma < 1.95) & (drop_v > bias_v - 0.7) & (bias_v < v(vdd) - 0.2)
  echo "bias_v = $&bias_v"
  echo "cascode_v = $&cascode_v"
  echo "drop_v = $&drop_v"
  echo "degenerate_mv = $&degenerate_mv"
  echo "diode_ma = $&diode_ma"
else
  echo "mirror_point: no valid operating point, figures withheld"
end
.endc
.end
