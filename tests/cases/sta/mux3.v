// inv_1, mux2i_1 S to Y with A0 = 0 and A1 = 1, nand2_4 with B = 1
module mux3 (in, out);
  input in;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__mux2i_1 u2 (.A0(1'b0), .A1(1'b1), .S(n1), .Y(n2));
  sky130_fd_sc_hd__nand2_4 u3 (.A(n2), .B(1'b1), .Y(out));
endmodule
