saddlenoise S-parameters
.include $ROOT/cells/saddlenoise.spice
.include $ROOT/benches/package.spice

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
Vport1 board_rf 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
* sweep 2.2 to 2.8 GHz in 0.5 MHz steps, for the band, its edges and the peak
sp lin 1201 2.2e9 2.8e9 0
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
* sweep 0.1 to 1.5 GHz in 0.5 MHz steps, for K's sharp least near 0.42 GHz
sp lin 2801 0.1e9 1.5e9 0
wrdata sparam_low.dat S_1_1 S_2_1 S_1_2 S_2_2
* sweep 1.5 to 10 GHz in 5 MHz steps, for K and delta where they change slowly
* Every sweep lands on points of a 0.5 MHz sweep from 0.1 GHz, so the figures match one sweep of 19801 points.
sp lin 1701 1.5e9 10e9 0
wrdata sparam_wide.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
