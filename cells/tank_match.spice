* LC drain tank with capacitive tap
.subckt tank_match drain rfout vdd vss

* tank inductor, 8 nH at a Q of 10 gives about 1.2 kohm in parallel and 47 mV of DC drop
Xld vdd drain inductor inductance=8n quality=10

* tap C1 and C2 raise the 50 ohm load toward the tank's parallel resistance
* 0.55 pF and 1.4 pF give the most in-band S21 with S22 under -15 dB at tt
Xc1 drain rfout sky130_fd_pr__cap_mim_m3_1 w=16.58 l=16.58
Xc2 rfout vss sky130_fd_pr__cap_mim_m3_1 w=26.46 l=26.46
.ends tank_match
