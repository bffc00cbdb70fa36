// The BAUM sequencer registers address, data and mode at the clock's rise and makes the read one-shot rd and the
// write pulse wr. rd is set by a read and cleared asynchronously by rdone from the replica, so a read ends when the
// array is done, however long the cycle is. wr is the clock's high phase of a write and can change only with clk.
// mode is taken only on an idle clock (ce = 0), and reset puts LOW, whose timing is safe at a FAST supply.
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

  // address, data and mode registers, all 0 in reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a_r    <= 4'b0;
      d_r    <= 16'b0;
      mode_q <= 1'b0;
    end else begin
      if (ce)       a_r    <= {a3, a2, a1, a0};
      if (ce && we) d_r    <= {d15, d14, d13, d12, d11, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0};
      if (!ce)      mode_q <= mode;  // the supply moves only with the clock stopped
    end

  // read one-shot, cleared by reset or rdone
  logic rd_clr_n;
  assign rd_clr_n = rst_n & ~rdone;
  always_ff @(posedge clk or negedge rd_clr_n)
    if (!rd_clr_n) rd <= 1'b0;
    else           rd <= ce & ~we;

  // Write pulse: a clock-gating latch, transparent while clk is low. Never a bare AND of a flop's output and clk,
  // which can glitch.
  always_latch
    if (!rst_n)    wen_l = 1'b0;
    else if (!clk) wen_l = ce & we;
  assign wr = clk & wen_l;

  assign {aq3, aq2, aq1, aq0} = a_r;
  assign {dq15, dq14, dq13, dq12, dq11, dq10, dq9, dq8, dq7, dq6, dq5, dq4, dq3, dq2, dq1, dq0} = d_r;
endmodule
