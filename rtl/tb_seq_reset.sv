// Reset test of the synthesised sequencer (build/baum_seq.synth.v on the kit's cell models), bench seq_reset.
`timescale 1ns/1ps
module tb_seq_reset;
  // No initial values: every input and every cell's state starts at x, as at power-up.
  logic clk, rst_n, ce, we, mode, rdone;
  logic [3:0]  a;
  logic [15:0] d;
  wire rd, wr, mode_q;
  wire [3:0]  aq;
  wire [15:0] dq;

  baum_seq dut (
    .clk, .rst_n, .ce, .we, .mode, .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]),
    .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]), .d6(d[6]), .d7(d[7]),
    .d8(d[8]), .d9(d[9]), .d10(d[10]), .d11(d[11]), .d12(d[12]), .d13(d[13]), .d14(d[14]), .d15(d[15]),
    .rdone, .rd, .wr, .mode_q, .aq0(aq[0]), .aq1(aq[1]), .aq2(aq[2]), .aq3(aq[3]),
    .dq0(dq[0]), .dq1(dq[1]), .dq2(dq[2]), .dq3(dq[3]), .dq4(dq[4]), .dq5(dq[5]), .dq6(dq[6]), .dq7(dq[7]),
    .dq8(dq[8]), .dq9(dq[9]), .dq10(dq[10]), .dq11(dq[11]), .dq12(dq[12]), .dq13(dq[13]), .dq14(dq[14]),
    .dq15(dq[15]));

  // Bits compared one at a time: this Icarus gives $isunknown of a concatenation as 1 always.
  function automatic int unknowns(input logic [22:0] outputs);
    int n = 0;
    for (int i = 0; i < 23; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
    return n;
  endfunction

  initial begin
    // Inputs driven 2 ns after power-up, reset asserted
    #2 rst_n = 0; clk = 0; rdone = 0;
    ce = 0; we = 1; mode = 1; a = 4'hA; d = 16'h5A5A;

    // Three idle clocks of 10 ns under reset: mode_q would take mode = 1 without it
    repeat (3) begin
      #5 clk = 1;
      #5 clk = 0;
    end

    // Reset released in the clock's low phase, outputs read 1 ns later
    #2 rst_n = 1;
    #1 $display("outputs after reset: rd=%b wr=%b mode_q=%b aq=%b dq=%b", rd, wr, mode_q, aq, dq);
    $display("unknown_outputs = %0d", unknowns({rd, wr, mode_q, aq, dq}));
    $finish;
  end
endmodule
