detector step for a -30 dBm tone
* Drive rfout as the tank does with 15 dB of gain and read det_out on the tester's meter.
.include $ROOT/cells/bias_mirror.spice

* block under test
Xdut rfout det_out iref test_en enable_bar vdd vss detector

* supply and ground through the bond wires' resistance
Vsupply board_vdd 0 {vdd}
Rsupply board_vdd vdd 0.1
Rground vss 0 0.1

* reference current into the bias mirror's diode, which holds iref as on the chip
Iref board_vdd iref 1.9m
Rgenerator board_vdd iref 200k
Xmirror iref bias cascode vdd vss bias_mirror
Cgates bias vss 200f

* test enable high and its inverse low from 5 ns, with 1 ns edges through 100 ohm
Vtest test_drive 0 pulse(0 {vdd} 5n 1n 1n 10u 20u)
Rtest test_drive test_en 100
Venable enable_drive 0 pulse({vdd} 0 5n 1n 1n 10u 20u)
Renable enable_drive enable_bar 100

* tank output, 112.4 mV of EMF through 50 ohm into the 50 ohm load, 56.2 mV peak at rfout
* The tone starts at 420 ns, after the tone-off window.
Vtone emf 0 dc 0 sin(0 112.4m 2.45g 420n)
Rsource emf rfout 50
Rload rfout vss 50

* tester's meter on det_out
Rmeter det_out 0 10meg
Cmeter det_out 0 10p

.save v(det_out) v(rfout)

.control
echo "detector_step: transient to 800 ns"
* hold the step to 10 ps, because 20 ps reads the step 1.7 % low
tran 5p 800n 0 10p
* set each level to -1 first, because a failed meas keeps its old value
let off_v = -1
let on_v = -1
let rf_peak = -1
* average the tone-off window 300 to 400 ns and the tone-on window 650 to 800 ns
meas tran off_v avg v(det_out) from=300n to=400n
meas tran on_v avg v(det_out) from=650n to=800n
meas tran rf_peak max v(rfout) from=700n to=800n
let end_ns = time[length(time) - 1] * 1e9
* print the figures only for a run that reached its end with every level measured
if (end_ns > 799.9) & (off_v > 0) & (on_v > 0) & (rf_peak > 0)
  let step_mv = (on_v - off_v) * 1000
  let det_off_v = off_v
  let rf_peak_mv = rf_peak * 1000
  echo "det_off_v = $&det_off_v"
  echo "rf_peak_mv = $&rf_peak_mv"
  echo "step_mv = $&step_mv"
else
  echo "detector_step: the run stopped at $&end_ns ns or a level was not measured, figures withheld"
end
.endc
.end
