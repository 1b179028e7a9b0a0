*SPEF "IEEE 1481-1998"
*DESIGN "seven"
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

*D_NET in 0.000000
*CONN
*P in I
*I u1:A I
*CAP
1 in 0.000000
*RES
1 in u1:A 0
*END

*D_NET n1 0.013200
*CONN
*I u1:Y O
*I u2:B1 I
*CAP
1 u1:Y 0.013200
*RES
1 u1:Y u2:B1 0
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

*D_NET n3 0.013200
*CONN
*I u3:Y O
*I u4:B1 I
*CAP
1 u3:Y 0.013200
*RES
1 u3:Y u4:B1 0
*END

*D_NET n4 0.004000
*CONN
*I u4:Y O
*I u5:A I
*CAP
1 u4:Y 0.004000
*RES
1 u4:Y u5:A 0
*END

*D_NET n5 0.013200
*CONN
*I u5:Y O
*I u6:B1 I
*CAP
1 u5:Y 0.013200
*RES
1 u5:Y u6:B1 0
*END

*D_NET n6 0.004000
*CONN
*I u6:Y O
*I u7:A I
*CAP
1 u6:Y 0.004000
*RES
1 u6:Y u7:A 0
*END

*D_NET out 0.025000
*CONN
*P out O
*I u7:Y O
*CAP
1 u7:Y 0.025000
*RES
1 u7:Y out 0
*END
