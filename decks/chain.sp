* {design} chain bench, {corner}
{models}
.temp {temp}

* supplies
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0

* chain input
vin {input_node} 0 {source}

* lumped net capacitances from the SPEF
{net_caps}

* cells
{includes}
{instances}

.control
{runs}
.endc
.end
