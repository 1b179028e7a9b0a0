* {cell} {pin}->{output} arc, {corner}, round {round}
{models}
.temp {temp}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* driven input, side inputs and load
vin {pin_node} 0 {source}
{side_sources}
cload {output_node} 0 1f

* device under test
.include {netlist}
xdut {ports} {cell}

.control
{runs}
.endc
.end
