saddlenoise input match trial
.include $ROOT/cells/saddlenoise.spice
.include $ROOT/benches/package.spice
.options sparse

* macro on the board, Lg the SMT part and its bond wire
.param lg=6.1n cex_delta=0
Xdut rfin rfout vdd vss iref test_en det_out imon saddlenoise
Xpackage board_rf rfin board_vdd vdd vss package lg={lg}
Vsupply board_vdd 0 {vdd}

* trial change of Cex beside the drawn one
* A negative value takes capacitance off the drawn Cex. It is open at DC and noiseless, so
* it moves only the small-signal match that the sweep judges. It scales with the kit's MIM
* density over its typical 2.00 fF/um2, so that it follows the cap corner as the drawn Cex does.
Ctrial xdut.gate xdut.source {cex_delta * camimc / 2.0e-15}

* reference current from the chip's bias generator
Iref vdd iref 1.9m
Rgenerator vdd iref 200k

* test mode off, meter on det_out, imon left to the tester
Rtest test_en vss 1k
Rmeter det_out vss 10meg
Cmeter det_out vss 10p
Rimon imon vss 1meg

* board source at port 1, on-die 50 ohm load at port 2, both noiseless in .noise
Vport1 board_rf 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout vss dc 0 ac 0 portnum 2 z0 50

.control
* take NF at 2.45 GHz with the source at 290 K, as the noise bench does
noise v(rfout, vss) vport1 lin 1 2.45e9 2.45e9
setplot noise1
let output_noise = onoise_spectrum
ac lin 1 2.45e9 2.45e9
let gain = mag(v(rfout) - v(vss))
let nf_db = 10 * log10(1 + noise1.output_noise^2 / (4 * 1.380649e-23 * 290 * 50 * gain^2))
* take the greatest S11 and least S21 in band
sp lin 18 2.4e9 2.4835e9 0
let s11_max_db = vecmax(db(S_1_1))
let s21_min_db = vecmin(db(S_2_1))
* take NF and NFmin at the board from sp noise
sp lin 1 2.45e9 2.45e9 1
let nf_sp_db = real(NF)
let nfmin_db = real(NFmin)
let nf_minus_nfmin_db = nf_sp_db - nfmin_db
echo "nf_db = $&ac1.nf_db"
echo "s11_max_db = $&sp1.s11_max_db"
echo "s21_min_db = $&sp1.s21_min_db"
echo "nfmin_db = $&nfmin_db"
echo "nf_minus_nfmin_db = $&nf_minus_nfmin_db"
.endc
.end
