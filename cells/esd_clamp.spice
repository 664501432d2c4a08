* ESD dual clamp with pad
.subckt esd_clamp pad vdd vss
* estimate the pad metal to substrate
Cpad pad padsub 60f
Rpadsub padsub vss 50

* pad to vss junction, 32 fingers of 5 um, 2 kV HBM perimeter
Xdown pad vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32
+ ad=23.2 as=24.65 pd=169.28 ps=179.86
* pad to vdd junction, 32 fingers of 5 um, 2 kV HBM perimeter
Xup pad vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=32
+ ad=23.2 as=24.65 pd=169.28 ps=179.86
.ends esd_clamp
