/* v2spice test: an assign between two nets (must fail) */

module tiny(clk, rst_n, a, b, y, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output q;
  wire q;
  wire _0_;
  wire [1:0] t;
  wire \u.x ;
  // a NAND, then an inverter into a vector wire's bit, a flop with an unused Q_N, and a scan flop
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .Y(t[1]),
    .A(_0_)
  );
  sky130_fd_sc_hd__dfrbp_1 \r.q_reg  (
    .CLK(clk),
    .D(t[1]),
    .Q(q),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__sdfbbn_1 _3_ (
    .CLK_N(clk), .D(q), .RESET_B(rst_n), .SCD(a), .SCE(b), .SET_B(rst_n), .Q(\u.x ), .Q_N(y)
  );
  assign y = q;
endmodule
