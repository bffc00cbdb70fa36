// BAUM sequencer: registers address, data and mode, and makes the read one-shot rd and the write pulse wr.
// Synthesised by Yosys to sky130_fd_sc_hd (rtl/synth.tcl) and simulated as the kit's transistors on vddc.
// BAUM architecture, section 2 (pins, operation, rules R1 to R7) and section 3 (block table).
//
// - aq0-3: address, taken at clk rise on every access (ce = 1); held on idle clocks, so rowdec's inputs stay still.
// - dq0-15: write data, taken at clk rise on a write (ce = 1, we = 1).
// - mode_q: taken from mode only on a clock with ce = 0 (the supply changes only with the clock stopped, and mode is
//   set on an idle clock before the first access); reset puts LOW (0), whose timing is safe at a FAST supply.
// - rd: the read one-shot, set at clk rise by ce & !we and cleared asynchronously by rdone (the replica's
//   self-timing) or by reset; a read is over when rdone rises, however long the clock's cycle is.
// - wr: high for the clock's high phase of a write (R5), made glitch-free by a clock-gating latch: the write
//   enable is held in a latch that is transparent while clk is low and closed while clk is high, and wr = clk AND
//   that latch, so wr can only change with clk. Never a bare AND of a flop's output and clk.
// - rst_n: asynchronous, active low; every output is known while it is low (rd, wr, aq, dq, mode_q all 0).
module baum_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic ce,
    input  logic we,
    input  logic mode,
    input  logic a0, a1, a2, a3,
    input  logic d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11, d12, d13, d14, d15,
    input  logic rdone,
    output logic rd,
    output logic wr,
    output logic mode_q,
    output logic aq0, aq1, aq2, aq3,
    output logic dq0, dq1, dq2, dq3, dq4, dq5, dq6, dq7, dq8, dq9, dq10, dq11, dq12, dq13, dq14, dq15
);
  logic [3:0]  a_r;
  logic [15:0] d_r;
  logic        wen_l;   // write enable, held by the clock-gating latch

  // Address and data registers, mode register.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a_r    <= 4'b0;
      d_r    <= 16'b0;
      mode_q <= 1'b0;
    end else begin
      if (ce)       a_r    <= {a3, a2, a1, a0};
      if (ce && we) d_r    <= {d15, d14, d13, d12, d11, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0};
      if (!ce)      mode_q <= mode;
    end

  // Read one-shot: its flop's asynchronous clear is low while reset is on or rdone is high.
  logic rd_clr_n;
  assign rd_clr_n = rst_n & ~rdone;
  always_ff @(posedge clk or negedge rd_clr_n)
    if (!rd_clr_n) rd <= 1'b0;
    else           rd <= ce & ~we;

  // Write pulse: clock-gating latch, transparent while clk is low, reset to 0.
  always_latch
    if (!rst_n)    wen_l = 1'b0;
    else if (!clk) wen_l = ce & we;
  assign wr = clk & wen_l;

  assign {aq3, aq2, aq1, aq0} = a_r;
  assign {dq15, dq14, dq13, dq12, dq11, dq10, dq9, dq8, dq7, dq6, dq5, dq4, dq3, dq2, dq1, dq0} = d_r;
endmodule
