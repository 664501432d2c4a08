* saddlenoise LNA macro
.subckt saddlenoise rfin rfout vdd vss iref test_en det_out imon

* pad and dual clamp
Xclamp rfin vdd vss esd_clamp

* estimate the pad's loss behind its shield
* Extraction holds capacitance only, so the loss is put back as its parallel equivalent at
* 2.45 GHz. The poly shield's own strips take 25.5 fF through up to 1.5 kohm (293 kohm), and the
* 10.7 fF that still reaches the substrate past the shield's edge sees 50 ohm (737 kohm).
Rpadloss rfin vss 210k

* rail clamp beside the pad, the discharge path from vdd to vss
Xrailclamp vdd vss rail_clamp

* core with its DC block
Xcore rfin bias gate source cascode drain vdd vss lna_core

* estimate the gate resistance, 200 fingers of 0.75 um contacted at one end, plus wiring
Rgate bias gate 0.9

* source inductor, 2.725 nH at a Q of 10 from the locus run, off the drawn core
Xls source vss inductor inductance=2.725n quality=10

* bias
Xbias iref bias cascode vdd vss bias_mirror

* drain tank and output tap
Xtank drain rfout vdd vss tank_match

* test block
Xreplica iref cascode imon test_en enable_bar vdd vss current_replica
Xdetector rfout det_out iref test_en enable_bar vdd vss detector

* supply decoupling, 18 pF in series with 3 ohm to damp the bond wire resonance
Xcsupply1 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply2 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply3 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply4 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply5 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply6 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply7 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply8 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply9 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcsupply10 vdd damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* damping in met1, 24 squares, because a poly resistor this small is mostly its contacts
Rdamp damp vss sky130_fd_pr__res_generic_m1 w=2 l=48

* estimate the wires between blocks, the top level not being drawn
Cwire_pad rfin vss 20f
Cwire_drain drain vss 10f
Cwire_out rfout vss 10f
.ends saddlenoise
