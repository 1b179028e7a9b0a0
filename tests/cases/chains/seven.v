// seven: nand2_4 A and a22oi_2 B1 alternating over seven stages, with the ties of chain1
module seven (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6;
  sky130_fd_sc_hd__nand2_4 u1 (.A(in), .B(1'b1), .Y(n1));
  sky130_fd_sc_hd__a22oi_2 u2 (.A1(1'b1), .A2(1'b0), .B1(n1), .B2(1'b1), .Y(n2));
  sky130_fd_sc_hd__nand2_4 u3 (.A(n2), .B(1'b1), .Y(n3));
  sky130_fd_sc_hd__a22oi_2 u4 (.A1(1'b1), .A2(1'b0), .B1(n3), .B2(1'b1), .Y(n4));
  sky130_fd_sc_hd__nand2_4 u5 (.A(n4), .B(1'b1), .Y(n5));
  sky130_fd_sc_hd__a22oi_2 u6 (.A1(1'b1), .A2(1'b0), .B1(n5), .B2(1'b1), .Y(n6));
  sky130_fd_sc_hd__nand2_4 u7 (.A(n6), .B(1'b1), .Y(out));
endmodule
