// Quick self-checking Icarus bench of the sequencer, on the RTL and on the gate netlist (make rtlcheck)
`timescale 1ns/1ps
module tb_baum_seq;
  logic rst_n;  // starts x, goes 0 at time 0: a falling edge for the flops' asynchronous reset
  logic clk = 0, ce = 0, we = 0, mode = 1, rdone = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire rd, wr, mode_q;
  wire [3:0] aq;
  wire [15:0] dq;
  int fails = 0;

  baum_seq dut (
    .clk, .rst_n, .ce, .we, .mode, .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]),
    .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]), .d6(d[6]), .d7(d[7]),
    .d8(d[8]), .d9(d[9]), .d10(d[10]), .d11(d[11]), .d12(d[12]), .d13(d[13]), .d14(d[14]), .d15(d[15]),
    .rdone, .rd, .wr, .mode_q, .aq0(aq[0]), .aq1(aq[1]), .aq2(aq[2]), .aq3(aq[3]),
    .dq0(dq[0]), .dq1(dq[1]), .dq2(dq[2]), .dq3(dq[3]), .dq4(dq[4]), .dq5(dq[5]), .dq6(dq[6]), .dq7(dq[7]),
    .dq8(dq[8]), .dq9(dq[9]), .dq10(dq[10]), .dq11(dq[11]), .dq12(dq[12]), .dq13(dq[13]), .dq14(dq[14]),
    .dq15(dq[15]));

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      fails++;
      $display("FAIL at %0t ns: %s (rd=%b wr=%b mode_q=%b aq=%h dq=%h)", $time, what, rd, wr, mode_q, aq, dq);
    end
  endtask

  // Every output known at all times after the first 1 ns of reset.
  always @(rd, wr, mode_q, aq, dq)
    // (reduction XOR is x when any bit is x or z; this Icarus gives $isunknown of a concatenation as 1 always)
    if ($time > 1) check((^{rd, wr, mode_q, aq, dq}) !== 1'bx, "an output is unknown");

  // wr may be high only while clk is high (R5).
  always @(posedge wr) check(clk === 1'b1, "wr rose while clk is low");

  // 10 ns clock, rising at 5, 15, 25, ...; inputs change at the falling edges.
  always #5 clk = ~clk;

  initial begin
    rst_n = 0;
    // Reset with the clock running: everything 0, mode_q LOW.
    #1 check({rd, wr, mode_q, aq, dq} === '0, "reset state");
    #20 check({rd, wr, mode_q, aq, dq} === '0, "reset state held over clock edges");
    @(negedge clk) rst_n = 1;

    // Idle clock with mode = 1: mode_q becomes FAST.
    ce = 0; mode = 1;
    @(posedge clk) #1 check(mode_q === 1, "mode_q taken on an idle clock");
    check(rd === 0 && wr === 0, "idle clock: no rd, no wr");

    // Write of 16'hA5C3 to word 9; mode pin moved to 0 during the access: mode_q must hold.
    @(negedge clk) ce = 1; we = 1; a = 4'd9; d = 16'hA5C3; mode = 0;
    @(posedge clk) #0.5 check(wr === 1, "wr high in the write's high phase");
    check(aq === 4'd9 && dq === 16'hA5C3, "address and data registered on a write");
    check(mode_q === 1, "mode_q holds during an access");
    check(rd === 0, "no rd on a write");
    @(negedge clk) #0.1 check(wr === 0, "wr low after clk falls");

    // Read of word 6: rd set at clk rise, aq taken, dq held; rdone clears rd at once.
    ce = 1; we = 0; a = 4'd6; d = 16'h0000;
    @(posedge clk) #0.5 check(rd === 1 && aq === 4'd6, "rd set and address registered on a read");
    check(dq === 16'hA5C3, "data held on a read");
    check(wr === 0, "no wr on a read");
    #1 rdone = 1;
    #0.2 check(rd === 0, "rdone clears rd asynchronously");
    #1 rdone = 0;
    #0.5 check(rd === 0, "rd stays low after rdone falls");

    // Idle clock: nothing moves but mode_q (mode = 0 now: LOW).
    @(negedge clk) ce = 0; we = 1; a = 4'd3; d = 16'hFFFF;
    @(posedge clk) #0.5 check(rd === 0 && wr === 0, "idle: no rd, no wr");
    check(aq === 4'd6 && dq === 16'hA5C3, "idle: address and data held");
    check(mode_q === 0, "mode_q taken on the next idle clock");

    // Two reads in a row: the second sets rd again.
    @(negedge clk) ce = 1; we = 0; a = 4'd15;
    @(posedge clk) #0.5 check(rd === 1 && aq === 4'd15, "first of two reads");
    #1 rdone = 1; #1 rdone = 0;
    @(negedge clk) a = 4'd0;
    @(posedge clk) #0.5 check(rd === 1 && aq === 4'd0, "second of two reads");
    #1 rdone = 1; #1 rdone = 0;

    // Reset in the middle of a write's high phase: wr falls at once, everything returns to 0.
    @(negedge clk) ce = 1; we = 1; a = 4'd5; d = 16'h1234;
    @(posedge clk) #1 check(wr === 1, "write before reset");
    rst_n = 0;
    #0.1 check({rd, wr, mode_q, aq, dq} === '0, "asynchronous reset during a write");
    @(negedge clk) rst_n = 1; ce = 0;
    @(posedge clk) #1;

    if (fails == 0) $display("tb_baum_seq: PASS");
    else begin
      $display("tb_baum_seq: FAIL %0d", fails);
      $fatal(1);
    end
    $finish;
  end
endmodule
