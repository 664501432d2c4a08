saddlenoise model core two-port
.include $ROOT/benches/package.spice
.include partitions.spice

* core with its bias, Ls and the down-bonds, from rfin to the drain
Xamplifier rfin bias cascode drain vss amplifier
Xbias iref bias cascode imon test_en enable_bar vdd vss bias_network
Xdecoupling vdd vss supply_decoupling
Xpackage board_rf open_pad board_vdd vdd vss package
Vsupply board_vdd 0 {vdd}
Ropen_board board_rf 0 1g
Ropen_pad open_pad 0 1g

* reference current from the chip's bias generator
Iref vdd iref 1.9m
Rgenerator vdd iref 200k

* test mode off, imon left to the tester
Rtest test_en vss 1k
Rimon imon vss 1meg

* feed the drain and block it from port 2
* The bias tee's 1 H and 1 F are open and short at every frequency of the model. The drain
* sits at vdd, about 40 mV above Ld's DC drop in the whole circuit, which the cascode hides.
Lfeed vdd drain 1
Cblock drain port2 1

* rfin against board ground, the drain against die vss
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 vss dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin $POINTS $START $STOP 1
wrdata core.dat S_1_1 S_2_1 S_1_2 S_2_2 Y_1_1 Y_2_1 Y_1_2 Y_2_2 Cy_1_1 Cy_2_1 Cy_1_2 Cy_2_2
.endc
.end
