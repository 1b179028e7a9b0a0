*SPEF "IEEE 1481-1998"
*DESIGN "mux3"
*DATE ""
*VENDOR "nudge"
*PROGRAM "nudge"
*VERSION "0.1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET in 0.001000
*CONN
*P in I
*I u1:A I
*CAP
1 in 0.001000
*RES
1 in u1:A 0
*END

*D_NET n1 0.002500
*CONN
*I u1:Y O
*I u2:S I
*CAP
1 u1:Y 0.002500
*RES
1 u1:Y u2:S 0
*END

*D_NET n2 0.004000
*CONN
*I u2:Y O
*I u3:A I
*CAP
1 u2:Y 0.004000
*RES
1 u2:Y u3:A 0
*END

*D_NET out 0.006000
*CONN
*I u3:Y O
*P out O
*CAP
1 u3:Y 0.006000
*RES
1 u3:Y out 0
*END
