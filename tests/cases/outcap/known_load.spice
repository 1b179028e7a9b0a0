* buffers with a known output load for the output capacitance check

* Y follows A through 10 kOhm from an ideal source, so Y sits at the rail the test holds it
* at and the ideal source is an AC ground. The 20 fF on A is driven by the input source and
* must not count. B is a dummy input.
.subckt known_load_5f A B VGND VNB VPB VPWR Y
edrive drive VGND A VGND 1
rdrive drive Y 10k
cload Y VGND 5f
cinput A VGND 20f
rdummy B VGND 1meg
.ends

.subckt known_load_10f A B VGND VNB VPB VPWR Y
edrive drive VGND A VGND 1
rdrive drive Y 10k
cload Y VGND 10f
cinput A VGND 20f
rdummy B VGND 1meg
.ends
