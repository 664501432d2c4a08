* Cascoded bias mirror
.subckt bias_mirror iref bias cascode vdd vss

* diode at half of M1, the reference current 1.9 mA, because a quarter spread
* the core current by 2 % per sigma over mismatch seeds
* its gate is taken above the cascode so that its Vds follows M1's
Xmb drop iref degenerate vss sky130_fd_pr__nfet_01v8 L=0.15 W=65 nf=100
+ ad=9.425 as=9.613 pd=94 ps=95.88

* cascode 140 fingers, not 100, because M2's higher Vds lowers its threshold and
* an exact half would leave the diode lower than M1's drain
Xmbc iref cascode drop vss sky130_fd_pr__nfet_01v8 L=0.15 W=91 nf=140
+ ad=13.19 as=13.38 pd=131.6 ps=133.5

* source degeneration, twice the DC loss of Ls, 7.5 ohm
Xrdeg degenerate vss sky130_fd_pr__res_generic_po w=8 l=1.18

* gate feed Rb, 20 kohm keeps its noise under 0.1 dB
Xrb iref bias vss sky130_fd_pr__res_high_po_0p35 l=18

* cascode gate from the rail, 0.8 of vdd, 4 kohm with the decoupling settles in 15 ns
Xrtop vdd cascode vss sky130_fd_pr__res_high_po_0p35 l=4.5
Xrbottom cascode vss vss sky130_fd_pr__res_high_po_0p35 l=18.5

* decoupling at the diode gate and at the cascode gate
Xcbias iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xccascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xccascode2 cascode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias_mirror
