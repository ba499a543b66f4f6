// Every cell of the release library is instantiated directly, so the mapping and
// the path list do not depend on ABC. No input reaches an output along two
// branches, so every timed path can be sensitised alone. o311a_1 ends its own
// chain, because a path through it and the mux and adder is played back in
// the product of their side states (28 for B1 and C1).

module paths_release (
  input a, b, c, d, e, f, g, h, j, k, n,
  output o, m, carry, sum, bus, z
);
  wire p, q, r;

  // mission chain
  sky130_fd_sc_hd__nand2_1 gate_nand (.A(a), .B(b), .Y(p));
  sky130_fd_sc_hd__o311a_1 gate_o311a (.A1(p), .A2(c), .A3(d), .B1(e), .C1(f), .X(o));
  sky130_fd_sc_hd__mux2i_2 gate_mux (.A0(n), .A1(g), .S(h), .Y(m));
  sky130_fd_sc_hd__fa_1 gate_fa (.A(m), .B(j), .CIN(k), .COUT(carry), .SUM(sum));

  // TE_B is tied low: a path through it would end at a released output,
  // which the playback cannot measure as a delay.
  sky130_fd_sc_hd__ebufn_4 gate_ebufn (.A(sum), .TE_B(1'b0), .Z(bus));

  // driver chain
  sky130_fd_sc_hd__nor4b_1 gate_nor4b (.A(c), .B(g), .C(j), .D_N(k), .Y(q));
  sky130_fd_sc_hd__inv_1 gate_inv (.A(q), .Y(r));
  sky130_fd_sc_hd__buf_8 gate_buf (.A(r), .X(z));
endmodule
