6 dB pi attenuator between a noiseless 50 ohm source and load
* Source and load are ports, whose 50 ohm make no noise in .noise
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
rshunt1 in 0 150.476
rseries in out 37.3518
rshunt2 out 0 150.476
vport2 out 0 dc 0 ac 0 portnum 2 z0 50
.options sparse
.temp 27
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vport1 lin 1 2.45e9 2.45e9
setplot noise1
wrdata noise_out.dat onoise_spectrum
ac lin 1 2.45e9 2.45e9
let gain = v(out)
wrdata noise_gain.dat gain
sp lin 1 2.45e9 2.45e9 1
wrdata noise_sp.dat NF NFmin Rn SOpt
.endc
.end
