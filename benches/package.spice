* Board and package model
.subckt package board_rf rfin board_vdd vdd vss lg=6.1n

* Lg, a 5.1 nH SMT inductor (E24) on the board then a 1 nH bond wire, both at a Q of 75
Xsmt board_rf bond inductor inductance={lg-1n} quality=75
Xbond bond rfin inductor inductance=1n quality=75

* supply bond wire shared with the digital baseband and its 100 pF
Lsupply board_vdd supply_loss 1n
Rsupply supply_loss vdd 0.1
Cdigital vdd vss 100p

* down-bonds from die vss to board ground
Lground vss ground_loss 0.2n
Rground ground_loss 0 0.05
.ends package
