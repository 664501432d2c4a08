* Cascode LNA core
.subckt lna_core pad bias gate source cascode drain vss

* input DC block, bottom plate c1 on the pad so that its parasitic joins Cp
* two 27 um squares give 2.9 pF, -j22 ohm at 2.45 GHz
Xcdc1 bias pad sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xcdc2 bias pad sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* gate to source Cex, 170 fF from the locus run
Xcex gate source sky130_fd_pr__cap_mim_m3_1 w=9.22 l=9.22

* input device, W = 130 um at 3.8 mA from the locus run
* 200 fingers of 0.65 um so that a 1:100 replica is two equal fingers
Xm1 middle gate source vss sky130_fd_pr__nfet_01v8 L=0.15 W=130 nf=200
+ ad=18.85 as=19.04 pd=188 ps=189.88

* cascode, equal to M1 so that the bias replica scales both alike
Xm2 drain cascode middle vss sky130_fd_pr__nfet_01v8 L=0.15 W=130 nf=200
+ ad=18.85 as=19.04 pd=188 ps=189.88
.ends lna_core
