saddlenoise model core four-port
.include partitions.spice

* core with its bias and Ls
Xamplifier rfin bias cascode drain vdd vss amplifier
Xbias iref bias cascode imon test_en enable_bar vdd vss bias_network

* reference current from the chip's bias generator
Iref vdd iref 1.9m
Rgenerator vdd iref 200k

* test mode off, imon left to the tester
Rtest test_en vss 1k
Rimon imon vss 1meg

* hold the drain and the rails at their DC levels, open at every frequency of the model
* The drain sits at vdd, about 40 mV above Ld's DC drop in the whole circuit, which the cascode hides.
Vsupply supply 0 {vdd}
Lfeed supply vdd 1
Lfeed_drain supply drain 1
Lground vss 0 1

* rfin, the drain, vdd and vss each against board ground, DC blocked from the last three
Cblock_drain drain port2 1
Cblock_vdd vdd port3 1
Cblock_vss vss port4 1
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
Vport4 port4 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_current = -i(vsupply)
echo "supply_current = $&supply_current"
sp lin $POINTS $START $STOP 1
wrdata core.dat Y_1_1 Y_1_2 Y_1_3 Y_1_4 Y_2_1 Y_2_2 Y_2_3 Y_2_4 Y_3_1 Y_3_2 Y_3_3 Y_3_4 Y_4_1 Y_4_2 Y_4_3 Y_4_4 Cy_1_1 Cy_1_2 Cy_1_3 Cy_1_4 Cy_2_1 Cy_2_2 Cy_2_3 Cy_2_4 Cy_3_1 Cy_3_2 Cy_3_3 Cy_3_4 Cy_4_1 Cy_4_2 Cy_4_3 Cy_4_4
.endc
.end
