saddlenoise model supply two-port
.include $ROOT/benches/package.spice
.include partitions.spice

* supply decoupling, the supply bond, the baseband's 100 pF and the down-bonds
Xdecoupling vdd vss supply_decoupling
Xpackage board_rf open_pad board_vdd vdd vss package
Vsupply board_vdd 0 {vdd}

* draw the core's and the tank's DC current, so that the operating point gives the die's rails
Iload vdd vss $LOAD_CURRENT

* leave Lg open, because the model adds it from its equation
Ropen_board board_rf 0 1g
Ropen_pad open_pad 0 1g

* vdd and vss against board ground, their DC blocked from the ports
Cblock_vdd vdd port1 1
Cblock_vss vss port2 1
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdd_dc = v(vdd)
let vss_dc = v(vss)
echo "vdd_dc = $&vdd_dc"
echo "vss_dc = $&vss_dc"
sp lin $POINTS $START $STOP 1
wrdata supply.dat Y_1_1 Y_1_2 Y_2_1 Y_2_2 Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
.endc
.end
