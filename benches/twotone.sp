saddlenoise two-tone intercept
.include $ROOT/cells/saddlenoise.spice
.include $ROOT/benches/package.spice
.param tone=11.25m

* macro on the board
Xdut rfin rfout vdd vss iref test_en det_out imon saddlenoise
Xpackage board_rf rfin board_vdd vdd vss package
Vsupply board_vdd 0 {vdd}

* reference current from the chip's bias generator
Iref vdd iref 1.9m
Rgenerator vdd iref 200k

* test mode off, meter on det_out, imon left to the tester
Rtest test_en vss 1k
Rmeter det_out vss 10meg
Cmeter det_out vss 10p
Rimon imon vss 1meg

* two tones 20 MHz apart from a 50 ohm source, 11.25 mV of EMF each is -35 dBm available
Vtone1 emf between dc 0 sin(0 {tone} 2.44e9)
Vtone2 between 0 dc 0 sin(0 {tone} 2.46e9)
Rsource emf board_rf 50
Rload rfout vss 50

.save v(rfout) v(vss)

* solve with KLU, which runs the extracted netlist about a sixth faster than Sparse
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 5p 90n 0 5p
linearize
let out = v(rfout) - v(vss)
wrdata twotone_low.dat out
* raise both tones by 5 dB to -30 dBm each
alterparam tone=20m
reset
tran 5p 90n 0 5p
linearize
let out = v(rfout) - v(vss)
wrdata twotone_high.dat out
echo "pin_low_dbm -35" > twotone.txt
echo "pin_high_dbm -30" >> twotone.txt
echo "f1 2.44e9" >> twotone.txt
echo "f2 2.46e9" >> twotone.txt
echo "window 5e-08" >> twotone.txt
echo "load 50" >> twotone.txt
.endc
.end
