* {driver} driving {cell} {pin}, {corner}, pin {pin_edge}, {purpose}
{models}
.temp {temp}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* input edge into the driver
vdrive {drive_node} 0 {source}
.include {driver_netlist}
xdriver {driver_ports} {driver}

* receiver
{receiver}

.control
{runs}
.endc
.end
