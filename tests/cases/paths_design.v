// Library cells that ABC would not pick are placed by hand. Cells beyond the
// first four come in with the library that holds them (HAVE_<cell> is
// defined by flows/map.tcl for every cell in the Liberty). No input reaches
// an output along two branches, so every timed path can be sensitised alone.

module paths_design (
  input a, b, c, d, e, f, g, h,
  output x, y, z
`ifdef HAVE_sky130_fd_sc_hd__mux2i_2
  , output m
`endif
`ifdef HAVE_sky130_fd_sc_hd__o311a_1
  , output o
`endif
`ifdef HAVE_sky130_fd_sc_hd__fa_1
  , output carry, sum
`endif
`ifdef HAVE_sky130_fd_sc_hd__ebufn_4
  , output bus
`endif
);
  wire p, q, drive;

  assign p = ~(a & b);
  sky130_fd_sc_hd__nor4b_1 gate_nor4b (.A(c), .B(d), .C(e), .D_N(f), .Y(q));

  assign x = ~(p & ~q) & ~(g & ~h);
  assign y = (g & ~h) | ~(p | e);
  assign drive = ~(q & (g | h));
  sky130_fd_sc_hd__buf_8 gate_buf (.A(drive), .X(z));

`ifdef HAVE_sky130_fd_sc_hd__mux2i_2
  sky130_fd_sc_hd__mux2i_2 gate_mux (.A0(p), .A1(e), .S(g), .Y(m));
`endif
`ifdef HAVE_sky130_fd_sc_hd__o311a_1
  sky130_fd_sc_hd__o311a_1 gate_o311a (.A1(p), .A2(g), .A3(h), .B1(d), .C1(e), .X(o));
`endif
`ifdef HAVE_sky130_fd_sc_hd__fa_1
  sky130_fd_sc_hd__fa_1 gate_fa (.A(c), .B(h), .CIN(p), .COUT(carry), .SUM(sum));
`endif
`ifdef HAVE_sky130_fd_sc_hd__ebufn_4
  sky130_fd_sc_hd__ebufn_4 gate_ebufn (.A(p), .TE_B(1'b0), .Z(bus));
`endif
endmodule
