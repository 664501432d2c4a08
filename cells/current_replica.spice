* Switched core current replica
.subckt current_replica iref cascode imon test_en enable_bar vdd vss

* copy of M1 at 1:100, two of its 0.75 um unit fingers
* Each finger is its own instance, as the drawn core extracts, because the kit scales its
* corner and mismatch threshold shifts by each instance's width.
Xcopy1 lower iref degenerate vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1
+ ad=0.2475 as=0.2325 pd=2.16 ps=2.12
Xcopy2 lower iref degenerate vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1
+ ad=0.2475 as=0.2325 pd=2.16 ps=2.12

* source degeneration, 100 x R_Ls = 419 ohm for Ls of 2.725 nH at a Q of 10
* one wide high-resistance poly strip, whose model includes its contact heads
Xdegenerate degenerate vss vss sky130_fd_pr__res_high_po_5p73 l=6.1

* cascode, three unit fingers, not two, because its drain sits 0.85 V below M2's
* and two would leave the copy's Vds 47 mV under M1's, reading 2.7 % low
Xcascode1 upper cascode lower vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1
+ ad=0.2475 as=0.2475 pd=2.16 ps=2.16
Xcascode2 upper cascode lower vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1
+ ad=0.2475 as=0.2475 pd=2.16 ps=2.16
Xcascode3 upper cascode lower vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1
+ ad=0.2475 as=0.2475 pd=2.16 ps=2.16

* output switch, 2 fingers of 2 um, saturated above 0.9 V on imon
Xswitch imon test_en upper vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* test enable inverter for the replica and the detector, minimum fingers
* it drives only two gates, so its edges need no more
Xinvertn enable_bar test_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvertp enable_bar test_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends current_replica
