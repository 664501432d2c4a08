saddlenoise model pad one-port
.include $ROOT/benches/package.spice
.include partitions.spice

* pad, clamp and the level above's pad estimates, seen from rfin
Xinput rfin vdd vss input_network
Xdecoupling vdd vss supply_decoupling
Xpackage board_rf open_pad board_vdd vdd vss package
Vsupply board_vdd 0 {vdd}

* leave Lg open, because the model adds it from its equation
Ropen_board board_rf 0 1g
Ropen_pad open_pad 0 1g

* give sp the second port it needs, on a resistor apart from the pad
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 apart 0 dc 0 ac 0 portnum 2 z0 50
Rapart apart 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin $POINTS $START $STOP 1
wrdata pad.dat Y_1_1 Cy_1_1
.endc
.end
