saddlenoise model core two-tone
.include $ROOT/benches/package.spice
.include partitions.spice
.param tone=$AMPLITUDE_LOW

* schematic core with its bias, loaded by the tank, tap and detector into 50 ohm
Xamplifier rfin bias cascode drain vdd vss amplifier
Xbias iref bias cascode imon test_en enable_bar vdd vss bias_network
Xoutput drain rfout det_out iref test_en enable_bar vdd vss output_network
Xdecoupling vdd vss supply_decoupling
Xpackage board_rf open_pad board_vdd vdd vss package
Vsupply board_vdd 0 {vdd}
Ropen_board board_rf 0 1g
Ropen_pad open_pad 0 1g

* reference current from the chip's bias generator
Iref vdd iref 1.9m
Rgenerator vdd iref 200k

* test mode off, meter on det_out, imon left to the tester
Rtest test_en vss 1k
Rmeter det_out vss 10meg
Cmeter det_out vss 10p
Rimon imon vss 1meg

* drive rfin with two tones 20 MHz apart, each of the amplitude that the source and Lg give it
Vtone1 rfin between dc 0 sin(0 {tone} $F1)
Vtone2 between 0 dc 0 sin(0 {tone} $F2)
Rload rfout vss 50

.save v(rfout) v(vss) v(rfin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 90n 0 5p
linearize
let out = v(rfout) - v(vss)
wrdata twotone_low.dat out
* raise both tones by 5 dB
alterparam tone=$AMPLITUDE_HIGH
reset
tran 5p 90n 0 5p
linearize
let out = v(rfout) - v(vss)
wrdata twotone_high.dat out
.endc
.end
