saddlenoise supply rejection
.include $ROOT/cells/saddlenoise.spice
.include $ROOT/benches/package.spice
.include $ROOT/benches/aggressor.spice

* macro on the board, AC drive on the board supply
Xdut rfin rfout vdd vss iref test_en det_out imon saddlenoise
Xpackage board_rf rfin board_vdd vdd vss package
Vsupply board_vdd 0 dc {vdd} ac 1

* reference current from the chip's bias generator
Iref vdd iref 1.9m
Rgenerator vdd iref 200k

* test mode off, meter on det_out, imon left to the tester
Rtest test_en vss 1k
Rmeter det_out vss 10meg
Cmeter det_out vss 10p
Rimon imon vss 1meg

* board source with no tone, on-die 50 ohm load
Rsource board_rf 0 50
Rload rfout vss 50

* baseband buffers on the shared die supply
* Each input is driven through 1 kohm from its pattern, as from a small gate.
* Each output drives a 500 um met2 route (450 ohm, 100 fF as a pi) and 10 fF of fanout.
Rdrive1 pattern1 bus_in1 1k
Xbuffer1 bus_in1 vss vss vdd vdd bus1 sky130_fd_sc_hd__buf_4
Cnear1 bus1 vss 50f
Rroute1 bus1 far1 450
Cfar1 far1 vss 60f

Rdrive2 pattern2 bus_in2 1k
Xbuffer2 bus_in2 vss vss vdd vdd bus2 sky130_fd_sc_hd__buf_4
Cnear2 bus2 vss 50f
Rroute2 bus2 far2 450
Cfar2 far2 vss 60f

Rdrive3 pattern3 bus_in3 1k
Xbuffer3 bus_in3 vss vss vdd vdd bus3 sky130_fd_sc_hd__buf_4
Cnear3 bus3 vss 50f
Rroute3 bus3 far3 450
Cfar3 far3 vss 60f

Rdrive4 pattern4 bus_in4 1k
Xbuffer4 bus_in4 vss vss vdd vdd bus4 sky130_fd_sc_hd__buf_4
Cnear4 bus4 vss 50f
Rroute4 bus4 far4 450
Cfar4 far4 vss 60f

Rdrive5 pattern5 bus_in5 1k
Xbuffer5 bus_in5 vss vss vdd vdd bus5 sky130_fd_sc_hd__buf_4
Cnear5 bus5 vss 50f
Rroute5 bus5 far5 450
Cfar5 far5 vss 60f

Rdrive6 pattern6 bus_in6 1k
Xbuffer6 bus_in6 vss vss vdd vdd bus6 sky130_fd_sc_hd__buf_4
Cnear6 bus6 vss 50f
Rroute6 bus6 far6 450
Cfar6 far6 vss 60f

Rdrive7 pattern7 bus_in7 1k
Xbuffer7 bus_in7 vss vss vdd vdd bus7 sky130_fd_sc_hd__buf_4
Cnear7 bus7 vss 50f
Rroute7 bus7 far7 450
Cfar7 far7 vss 60f

Rdrive8 pattern8 bus_in8 1k
Xbuffer8 bus_in8 vss vss vdd vdd bus8 sky130_fd_sc_hd__buf_4
Cnear8 bus8 vss 50f
Rroute8 bus8 far8 450
Cfar8 far8 vss 60f

Rdrive9 pattern9 bus_in9 1k
Xbuffer9 bus_in9 vss vss vdd vdd bus9 sky130_fd_sc_hd__buf_4
Cnear9 bus9 vss 50f
Rroute9 bus9 far9 450
Cfar9 far9 vss 60f

Rdrive10 pattern10 bus_in10 1k
Xbuffer10 bus_in10 vss vss vdd vdd bus10 sky130_fd_sc_hd__buf_4
Cnear10 bus10 vss 50f
Rroute10 bus10 far10 450
Cfar10 far10 vss 60f

Rdrive11 pattern11 bus_in11 1k
Xbuffer11 bus_in11 vss vss vdd vdd bus11 sky130_fd_sc_hd__buf_4
Cnear11 bus11 vss 50f
Rroute11 bus11 far11 450
Cfar11 far11 vss 60f

Rdrive12 pattern12 bus_in12 1k
Xbuffer12 bus_in12 vss vss vdd vdd bus12 sky130_fd_sc_hd__buf_4
Cnear12 bus12 vss 50f
Rroute12 bus12 far12 450
Cfar12 far12 vss 60f

* aggressor transient, off in CI and on in make spur
* The transient takes about 5 minutes a corner and no row judges its spur, so CI runs the
* AC transfer alone and make spur runs both at every corner.
.param aggressor=0
Vaggressor aggressor_flag 0 {aggressor}
Raggressor aggressor_flag 0 1k

* solve with KLU, which runs the extracted netlist about a sixth faster than Sparse
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(vss) v(vdd) v(board_vdd) v(xdut.xrailclamp.clamp_gate)

* transfer from the board supply, 1 to 100 MHz
ac dec 100 1meg 100meg
wrdata supply_ac.dat v(rfout) v(vss) v(board_vdd)

* write the settings, the aggressor's flag among them
let run_aggressor = @vaggressor[dc]
let window = pattern_period
let stop = 200e-9 + window
set stop_time = "$&stop"
echo aggressor $&run_aggressor > supply.txt
echo pattern_period $&pattern_period >> supply.txt
echo window $&window >> supply.txt
echo load 50 >> supply.txt

* aggressor transient, 200 ns to settle then one pattern period
if run_aggressor > 0.5
  * Keep the step ceiling at 50 ps, because ngspice's least step is 1e-11 of it and must stay
  * above the rounding of times near 1 us. A 10 ps ceiling stopped with timestep too small.
  tran 25p $stop_time 0 50p

  * write the record only if the transient reached its end
  let reached = time[length(time) - 1]
  if reached < $stop_time - 1e-12
    echo Error: the transient stopped at $&reached s of $stop_time s
  else
    * take the rail clamp's gate, which must stay off under the baseband's noise
    * Read it before linearize, whose new plot holds only the vectors that it names.
    let clamp_gate_max_mv = vecmax(v(xdut.xrailclamp.clamp_gate) - v(vss)) * 1000
    echo "clamp_gate_max_mv = $&clamp_gate_max_mv"

    linearize v(rfout) v(vss) v(vdd)
    wrdata supply_tran.dat v(rfout) v(vss) v(vdd)
  end
end
.endc
.end
