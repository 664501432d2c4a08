Two tones through a cubic source into 50 ohm
* Tone amplitudes of -35 dBm each into 50 ohm, then -30 dBm
.param amplitude=0.00562341325
vtone1 tone1 0 dc 0 sin(0 {amplitude} 2.44e9)
vtone2 input tone1 dc 0 sin(0 {amplitude} 2.46e9)
* Gain 10 and an input intercept of -5 dBm, from a1 = 10 and a3 = -421.637
bcubic rfout 0 v = 10*v(input) - 421.637*v(input)*v(input)*v(input)
rload rfout 0 50
.tran 10p 100n 0 5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(rfout)
let out = v(rfout)
wrdata twotone_low.dat out
alterparam amplitude=0.01
reset
run
linearize v(rfout)
let out = v(rfout)
wrdata twotone_high.dat out
echo pin_low_dbm -35 > twotone.txt
echo pin_high_dbm -30 >> twotone.txt
echo f1 2.44e9 >> twotone.txt
echo f2 2.46e9 >> twotone.txt
echo window 5e-08 >> twotone.txt
echo load 50 >> twotone.txt
.endc
.end
