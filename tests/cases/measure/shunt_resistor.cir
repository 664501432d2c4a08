100 ohm shunt resistor behind 10 ohm between a noiseless 50 ohm source and load
* Source and load are ports, whose 50 ohm make no noise in .noise
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
rshunt in 0 100
rseries in out 10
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
