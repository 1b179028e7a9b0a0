* {cell} pin {pin} capacitance, {corner}
{models}
.temp {temp}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* driven input, side inputs and output loads
vin {pin_node} 0 {source}
{side_sources}
{loads}

* device under test
.include {netlist}
xdut {ports} {cell}

.control
{runs}
.endc
.end
