* {cell} truth table, {corner}
{models}
.temp {temp}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* inputs
{input_sources}

* device under test
.include {netlist}
xdut {ports} {cell}

.control
{runs}
.endc
.end
