6 dB pi attenuator between a noiseless 50 ohm source and load
* Source EMF, its 50 ohm resistance and the load make no noise
vemf emf 0 dc 0 ac 1
rsource emf in 50 noisy=0
rshunt1 in 0 150.476
rseries in out 37.3518
rshunt2 out 0 150.476
rload out 0 50 noisy=0
.options sparse
.temp 27
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vemf lin 1 2.45e9 2.45e9
setplot noise1
wrdata noise_out.dat onoise_spectrum
ac lin 1 2.45e9 2.45e9
let gain = v(out)/v(emf)
wrdata noise_gain.dat gain
.endc
.end
