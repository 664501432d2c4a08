* Square-law source-follower detector
.subckt detector rfout det_out iref test_en enable_bar vdd vss

* input divider, Cc 207 fF over Cg 207 fF and the follower's gate, 0.46 of rfout
* so that 47 mV at rfout, -30 dBm in with 13.5 dB of gain, gives the gate 22 mV, under 25 mV
* Both plates are five times the follower's gate and wiring, so that the ratio holds when
* the transistor and MIM corners part.
* bottom plate c1 on rfout, so that its parasitic loads the low-impedance side
Xcc gate rfout sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xcg gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate bias from iref, 47 kohm, 100 times the gate node's reactance at 2.45 GHz
Xrbias iref gate vss sky130_fd_pr__res_high_po_0p35 l=46

* follower, 20 fingers of 2 um, weak inversion at 14.7 uA (gm/Id 23 of the kit's 25)
* drawn areas, 10 inner drains of 0.33 um, 9 inner sources and the two 0.31 um ends
Xfollower drain gate source vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=20
+ ad=6.6 as=7.18 pd=46.6 ps=51.18

* drain switch, 2 fingers of 2 um, a few mV of drop at 14.7 uA
* drawn areas, a 0.33 um inner drain and two 0.31 um end sources
Xsupply drain enable_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
+ ad=0.66 as=1.24 pd=4.66 ps=9.24

* sink from iref, one long device of 14.7 uA
* L 2 um, because three unit fingers spread 22 % over seeds and this 1.2 %
Xsink source iref tail vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink switch, one finger of 2 um, under 5 mV of drop
Xenable tail test_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* source hold, 500 fF is 130 ohm at 2.45 GHz against the follower's 2.6 kohm
Xhold source vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* output filter, 500 ohm adds 5 ns with the meter's 10 pF to a 32 ns time constant
* one wide high-resistance poly strip, whose model includes its contact heads
Xfilter source det_out vss sky130_fd_pr__res_high_po_5p73 l=7.5

* output clear, minimum finger, pulls det_out to vss in normal use
Xclear det_out enable_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends detector
