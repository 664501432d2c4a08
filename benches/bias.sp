saddlenoise bias point
.include $ROOT/cells/saddlenoise.spice
.include $ROOT/benches/package.spice

* macro on the board
Xdut rfin rfout vdd vss iref test_en det_out imon saddlenoise
Xpackage board_rf rfin board_vdd vdd vss package
Vsupply board_vdd 0 {vdd}

* reference current from the chip's bias generator
Iref vdd iref 1.9m
Rgenerator vdd iref 200k

* test mode off, board source and on-die load in place
Rtest test_en vss 1k
Rmeter det_out vss 10meg
Cmeter det_out vss 10p
Rimon imon vss 1meg
Rsource board_rf 0 50
Rload rfout vss 50

.control
op
let core_ma = l.xdut.xls.lmain#branch * 1000
let gate_v = v(xdut.gate)
let cascode_v = v(xdut.cascode)
let middle_v = v(xdut.xcore.middle)
print core_ma gate_v cascode_v middle_v
.endc
.end
