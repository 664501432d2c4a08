saddlenoise noise figure
.include $ROOT/cells/saddlenoise.spice
.include $ROOT/benches/package.spice
.param lg=6.1n
.options sparse

* macro on the board
Xdut rfin rfout vdd vss iref test_en det_out imon saddlenoise
Xpackage board_rf rfin board_vdd vdd vss package lg={lg}
Vsupply board_vdd 0 {vdd}

* reference current from the chip's bias generator
Iref vdd iref 1.9m
Rgenerator vdd iref 200k

* test mode off, meter on det_out, imon left to the tester
Rtest test_en vss 1k
Rmeter det_out vss 10meg
Cmeter det_out vss 10p
Rimon imon vss 1meg

* source and load are noiseless so that F takes the source at 290 K
Vemf emf 0 dc 0 ac 1
Rsource emf board_rf 50 noisy=0
Rload rfout vss 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rfout, vss) vemf lin 1 2.45e9 2.45e9
setplot noise1
wrdata noise_out.dat onoise_spectrum
ac lin 1 2.45e9 2.45e9
let gain = v(rfout) - v(vss)
wrdata noise_gain.dat gain
.endc
.end
