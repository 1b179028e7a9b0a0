// chain3: a chain of the six first cells for the path comparison; side inputs tied to the state the Liberty holds
module chain3 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__mux2i_1 u2 (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));
  sky130_fd_sc_hd__nor2_8 u3 (.A(n2), .B(1'b0), .Y(n3));
  sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__a22oi_2 u5 (.A1(1'b1), .A2(1'b0), .B1(1'b1), .B2(n4), .Y(n5));
  sky130_fd_sc_hd__nand2_4 u6 (.A(1'b1), .B(n5), .Y(out));
endmodule
