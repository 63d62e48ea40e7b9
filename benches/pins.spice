* Analog supply, logic pins, bias current and the board, shared by the channel decks

* The kit's MOS models are compiled Verilog-A and get no gmin from ngspice, so nodes held only by
* off devices make the operating point singular. A shunt on every node stands in for that gmin.
.option rshunt=1e10

vana vana 0 {vdd}
vfsel fsel_src 0 {fsel*vdd}
vg1 g1_src 0 {floor(gsel/2)*vdd}
vg0 g0_src 0 {(gsel - 2*floor(gsel/2))*vdd}
ibias vana ibias_src 10u
rbias ibias_src 0 10meg
cbias ibias_src 0 1p
xboard inp_src inn_src en_src fsel_src g1_src g0_src ibias_src vbat vana spk_p spk_m board
