* {cell} output {output} capacitance, {corner}
{models}
.temp {temp}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* inputs held at the rails, output probed at the level the cell drives
{input_sources}
vout {output_node} 0 dc 0 ac 1

* device under test
.include {netlist}
xdut {ports} {cell}

.control
{runs}
.endc
.end
