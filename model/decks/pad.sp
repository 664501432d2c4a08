saddlenoise model pad three-port
.include partitions.spice

* pad, clamp and the level above's pad estimates
Xinput rfin vdd vss input_network

* hold the rails at the whole circuit's DC levels, open at every frequency of the model
* vss sits above board ground by the down-bond's drop, and the clamp's nfet at rfin, with its drain
* and source at the same voltage, takes about 7 fF more as that drop changes its sign.
Vsupply supply 0 $VDD_DC
Lfeed supply vdd 1
Vground ground 0 $VSS_DC
Lground ground vss 1

* rfin, vdd and vss each against board ground, the rails' DC blocked from their ports
Cblock_vdd vdd port2 1
Cblock_vss vss port3 1
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Vport3 port3 0 dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin $POINTS $START $STOP 1
wrdata pad.dat Y_1_1 Y_1_2 Y_1_3 Y_2_1 Y_2_2 Y_2_3 Y_3_1 Y_3_2 Y_3_3 Cy_1_1 Cy_1_2 Cy_1_3 Cy_2_1 Cy_2_2 Cy_2_3 Cy_3_1 Cy_3_2 Cy_3_3
.endc
.end
