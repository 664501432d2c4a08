* Cascode LNA core
.subckt lna_core pad bias gate source cascode drain vdd vss

* input DC block, bottom plate c1 on the pad so that its parasitic joins Cp
* two 27 um squares give 2.9 pF, -j22 ohm at 2.45 GHz
Xcdc1 bias pad sky130_fd_pr__cap_mim_m3_1 w=27 l=27
Xcdc2 bias pad sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* gate to source Cex, 267 fF, the least NF of the match sweep on the extracted circuit that
* keeps S11 within its margins with Lg 5 % either way (make match)
Xcex gate source sky130_fd_pr__cap_mim_m3_1 w=11.37 l=11.37

* input device, W = 150 um at 3.8 mA from the locus run
* 200 fingers of 0.75 um so that a 1:100 replica is two equal fingers
* Each drawn row holds 50 fingers between two shorted dummies, which LVS drops.
* The source takes the 26 even diffusions, both row ends among them, and the drain
* the 25 odd ones, so that the cascode node keeps the smaller junction.
* Areas and perimeters are the drawn ones, 0.33 um inner and 0.31 um end diffusions,
* with the gate edge in the perimeter as the models' permod = 1 expects.
Xm1a middle gate source vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.405 pd=54.0 ps=56.08
Xm1b middle gate source vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.405 pd=54.0 ps=56.08
Xm1c middle gate source vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.405 pd=54.0 ps=56.08
Xm1d middle gate source vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.405 pd=54.0 ps=56.08

* cascode, equal to M1 so that the bias replica scales both alike
* Its drain takes the 25 inner diffusions, because the drain capacitance tunes the tank.
Xm2a drain cascode middle vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.405 pd=54.0 ps=56.08
Xm2b drain cascode middle vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.405 pd=54.0 ps=56.08
Xm2c drain cascode middle vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.405 pd=54.0 ps=56.08
Xm2d drain cascode middle vss sky130_fd_pr__nfet_01v8 L=0.15 W=37.5 nf=50
+ ad=6.1875 as=6.405 pd=54.0 ps=56.08

* gate clamp diodes, junctions of gate-off devices from M1's gate to each rail
* Each is two fingers around one shared drain on the gate, so that the gate sees the
* inner 0.33 um diffusion and the rail takes the two 0.31 um ends.
* nfet W 4 um for 2.2 fF at the gate's 0.9 V, 1.2 V below vss at 5 mA forward
Xdiode_vss gate vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad=0.66 as=1.24 pd=4.66 ps=9.24
* pfet W 7 um for the same 2.2 fF, 1.4 V above vdd at 5 mA forward
Xdiode_vdd gate vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=2
+ ad=1.155 as=2.17 pd=7.66 ps=15.24
.ends lna_core
