saddlenoise noise figure
.include $ROOT/cells/saddlenoise.spice
.include $ROOT/benches/package.spice
.options sparse

* macro on the board, Lg the SMT part and its bond wire
.param lg=6.1n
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

* board source at port 1, on-die 50 ohm load at port 2
* A port's 50 ohm is noiseless in .noise, so F takes the source at 290 K, and the same
* ports give sp the noise parameters at the board.
Vport1 board_rf 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
noise v(rfout, vss) vport1 lin 1 2.45e9 2.45e9
setplot noise1
wrdata noise_out.dat onoise_spectrum
ac lin 1 2.45e9 2.45e9
let gain = v(rfout) - v(vss)
wrdata noise_gain.dat gain
* take NF and NFmin at the board from sp noise
sp lin 1 2.45e9 2.45e9 1
wrdata noise_sp.dat NF NFmin Rn SOpt
.endc
.end
