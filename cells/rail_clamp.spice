* RC-triggered rail clamp
.subckt rail_clamp vdd vss

* trigger resistor, 14 strips of 18 um in series, 287 kohm at tt
* With the MIM and the inverter's gates it gives 0.52 us at tt, extracted, and 0.40 to 0.66 us
* over the corners, so a supply ramp over ten time constants stays within about 7 us.
Xr1 vdd ladder1 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr2 ladder1 ladder2 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr3 ladder2 ladder3 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr4 ladder3 ladder4 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr5 ladder4 ladder5 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr6 ladder5 ladder6 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr7 ladder6 ladder7 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr8 ladder7 ladder8 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr9 ladder8 ladder9 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr10 ladder9 ladder10 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr11 ladder10 ladder11 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr12 ladder11 ladder12 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr13 ladder12 ladder13 vss sky130_fd_pr__res_high_po_0p35 l=18
Xr14 ladder13 trigger vss sky130_fd_pr__res_high_po_0p35 l=18

* trigger capacitor, the largest single MIM, 1.82 pF
* The bottom plate sits on vss, so that its substrate parasitic adds nothing to the trigger.
Xcap trigger vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* inverter pull-up, 160 um at L 0.25, two instances because the pfet's bins end at 100 um
* It keeps the clamp's gate within 0.12 V of vdd through the zap's 4 ns rise at ss and 85 C.
* L 0.25 cuts the block's leakage at ff, 1.89 V and 85 C from 5.5 uA at L 0.15 to 6.5 nA.
* Drawn as one row of 8 fingers of 20 um, 0.29 um strips, the drain on the 4 inner odd ones.
Xup1 clamp_gate trigger vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=80 nf=4
+ ad=11.6 as=14.5 pd=81.16 ps=101.45
Xup2 clamp_gate trigger vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=80 nf=4
+ ad=11.6 as=14.5 pd=81.16 ps=101.45

* inverter pull-down, 2 fingers of 10 um at L 0.18, holds the clamp's gate at vss when powered
* At L 0.15 the kit's bin for fingers over 7 um gives this fully-on device negative noise at
* ff and -40 C, which made the whole circuit's NFmin from sp noise undefined there.
Xdown clamp_gate trigger vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=20 nf=2
+ ad=3.3 as=6.2 pd=20.66 ps=41.24

* clamp, 2400 um in one row of 50 fingers of 48 um
* 2000 um gave 2.32 V at 1.33 A at ss and 85 C, extracted, and 2400 um gives 2.08 V, which
* leaves room for the straps' resistance that the capacitance-only extraction leaves out.
* Fingers of 48 um hold the block to 75 extracted devices, because every bench carries them.
* The row is three instances of 17, 17 and 16 fingers, because the nfet's bins end at 1010 um.
* The drain takes the 25 inner odd strips of 0.33 um, the source the 24 even ones and both
* ends of 0.31 um, with the gate edge in the perimeter, shared in proportion to the fingers.
Xclamp1 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=816 nf=17
+ ad=134.64 as=139.37 pd=821.61 ps=854.45
Xclamp2 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=816 nf=17
+ ad=134.64 as=139.37 pd=821.61 ps=854.45
Xclamp3 vdd clamp_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=768 nf=16
+ ad=126.72 as=131.17 pd=773.28 ps=804.19
.ends rail_clamp
