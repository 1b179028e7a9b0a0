* {cell} chain at fanout {fanout}, {corner}: the input edge of the table decks
{models}
.temp {temp}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* linear ramp into the first stage; the stages after it make their own edges
vin s0 0 pulse(0 {vdd} 0 1p 1p 1 2)
.include {netlist}

* chain stages, each driving the next stage and {extra} more gates
{stages}

.control
{runs}
.endc
.end
