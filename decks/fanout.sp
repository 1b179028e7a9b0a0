* {cell} driving {fanout} copies of itself, {corner}
{models}
.temp {temp}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* input edge into the device under test
vdrive {drive_node} 0 {source}
.include {netlist}
xdut {dut_ports} {cell}

* fanout gates, each loaded by {load_pf} pF
{gates}

.control
{runs}
.endc
.end
