* ESD dual clamp with pad
.subckt esd_clamp pad vdd vss

* pad to vss junction, 34 fingers of 5 um for at least 250 fF at the pad, extracted, at every corner
* The pad takes the 17 inner strips of 0.33 um, and vss the 16 others and the two ends of 0.31 um.
Xdown pad vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=170 nf=34
+ ad=28.05 as=29.5 pd=181.22 ps=191.8
* pad to vdd junction, the same 34 fingers and strips as the nfet
Xup pad vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=170 nf=34
+ ad=28.05 as=29.5 pd=181.22 ps=191.8
.ends esd_clamp
