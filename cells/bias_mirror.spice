* Cascoded bias mirror
.subckt bias_mirror iref bias cascode vdd vss

* diode at half of M1, the reference current 1.9 mA, because a quarter spread
* the core current by 2 % per sigma over mismatch seeds
* its gate is taken above the cascode so that its Vds follows M1's
* Each drawn row is 50 fingers with a shorted dummy at each end, which LVS drops.
* Its 26 odd diffusions and the dummies' two outer ones are the source, its 25 even ones
* the drain. Areas and perimeters are the drawn ones, 0.33 um inner and 0.31 um end
* diffusions, with the gate edge in the perimeter as the models' permod = 1 expects.
Xmb1 drop iref degenerate vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.9 pd=54.0 ps=60.0
Xmb2 drop iref degenerate vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.9 pd=54.0 ps=60.0

* cascode 140 fingers, not 100, because M2's higher Vds lowers its threshold and
* an exact half would leave the diode lower than M1's drain
* two drawn rows of 70 fingers with their dummies, drained like the diode's rows
Xmbc1 iref cascode drop vss sky130_fd_pr__nfet_01v8 L=0.15 W=52.5 nf=70
+ ad=8.6625 as=9.375 pd=75.6 ps=81.6
Xmbc2 iref cascode drop vss sky130_fd_pr__nfet_01v8 L=0.15 W=52.5 nf=70
+ ad=8.6625 as=9.375 pd=75.6 ps=81.6

* source degeneration, 7.9 ohm in fifteen high-resistance poly strips in parallel
* The strips' model counts their contact heads, which a low-value generic poly resistor
* leaves out (about 145 ohm a licon). The value is a little under twice Ls's DC loss, so
* that the core sits near 3.81 mA at tt, midway between the crossings where the kit's
* resistor corner and the temperature pull it furthest apart.
Xrdeg1 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg2 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg3 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg4 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg5 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg6 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg7 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg8 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg9 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg10 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg11 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg12 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg13 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg14 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8
Xrdeg15 degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=0.8

* gate feed Rb, 15 kohm, the least that keeps its noise under 0.1 dB, so that the
* gate settles through it and Cdc in 85 ns at the high-resistance corners
Xrb iref bias vss sky130_fd_pr__res_high_po_0p35 l=14.1

* cascode gate from the rail, 0.8 of vdd, 4 kohm with the decoupling settles in 15 ns
Xrtop vdd cascode vss sky130_fd_pr__res_high_po_0p35 l=4.5
Xrbottom cascode vss vss sky130_fd_pr__res_high_po_0p35 l=18.5

* decoupling at the diode gate and at the cascode gate
Xcbias iref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xccascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xccascode2 cascode vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias_mirror
