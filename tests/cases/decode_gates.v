/* Yosys-style gate netlist of the decode, with a tie cell, a buffer and an escaped net name */

(* top =  1  *)
module test_ctrl(test, tsel, on1, on1_b, on2, on2_b);
  input test;
  wire test;
  input tsel;
  wire tsel;
  output on1;
  wire on1;
  output on1_b;
  wire on1_b;
  output on2;
  wire on2;
  output on2_b;
  wire on2_b;
  wire _0_;
  wire one;
  wire \tsel.b ;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(tsel),
    .Y(\tsel.b )
  );
  sky130_fd_sc_hd__nand2b_1 _2_ (
    .A_N(\tsel.b ),
    .B(test),
    .Y(on2_b)
  );
  sky130_fd_sc_hd__nor2b_1 _3_ (
    .A(tsel),
    .B_N(test),
    .Y(on1)
  );
  sky130_fd_sc_hd__inv_1 _4_ (.A(on1), .Y(on1_b));
  (* keep *)
  sky130_fd_sc_hd__conb_1 _5_ (
    .HI(one)
  );
  sky130_fd_sc_hd__and3_1 _6_ (
    .A(test),
    .B(tsel),
    .C(one),
    .X(_0_)
  );
  sky130_fd_sc_hd__buf_1 _7_ (
    .A(_0_),
    .X(on2)
  );
endmodule
