saddlenoise model tank two-port
.include $ROOT/benches/package.spice
.include partitions.spice

* tank, tap, detector and the level above's wire estimates, from the drain to rfout
Xoutput drain rfout det_out iref test_en enable_bar vdd vss output_network
Xbias iref bias cascode imon test_en enable_bar vdd vss bias_network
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

* block the drain's DC from port 1, since Ld holds it at vdd
Cblock drain port1 1

Vport1 port1 vss dc 0 ac 1 portnum 1 z0 50
Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin $POINTS $START $STOP 1
wrdata tank.dat S_1_1 S_2_1 S_1_2 S_2_2 Y_1_1 Y_2_1 Y_1_2 Y_2_2 Cy_1_1 Cy_2_1 Cy_1_2 Cy_2_2
.endc
.end
