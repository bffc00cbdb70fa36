// The timed model's run of a macro bench's schedule, in the deck's cycles
`timescale 1ns / 1ps

module model_access #(
    parameter real PERIOD_NS = 10.0,
    parameter real SUPPLY_V = 1.8,
    parameter bit  FAST = 1'b1,
    parameter string SCHEDULE = "schedule.txt"
);
  logic clk = 0, rst_n = 0, ce = 0, we = 0, mode;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;

  baum_model #(
`include "model_params.svh"
      , .SUPPLY_V(SUPPLY_V)
  ) dut (
      .clk, .rst_n, .ce, .we, .mode, .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]),
      .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]), .d6(d[6]), .d7(d[7]),
      .d8(d[8]), .d9(d[9]), .d10(d[10]), .d11(d[11]), .d12(d[12]), .d13(d[13]), .d14(d[14]), .d15(d[15]),
      .q0(q[0]), .q1(q[1]), .q2(q[2]), .q3(q[3]), .q4(q[4]), .q5(q[5]), .q6(q[6]), .q7(q[7]),
      .q8(q[8]), .q9(q[9]), .q10(q[10]), .q11(q[11]), .q12(q[12]), .q13(q[13]), .q14(q[14]), .q15(q[15]));

  initial begin
    clk = 0;
    #(PERIOD_NS / 2) clk = 1;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  // every change of q, for the model bench
  always @(q) $display("q %.4f %h", $realtime, q);

  initial begin
    int fd, n, addr, word;
    string op;
    mode = FAST;
    fd = $fopen(SCHEDULE, "r");
    if (fd == 0) $fatal(1, "model_access: cannot read %s", SCHEDULE);

    // presets, as the deck's .ic
    forever begin
      n = $fscanf(fd, " %s %d %h", op, addr, word);
      if (n != 3) $fatal(1, "model_access: bad line in %s", SCHEDULE);
      if (op != "P") break;
      dut.mem[addr] = word;
      dut.written[addr] = 1'b1;
    end

    #(PERIOD_NS) rst_n = 1;
    #(PERIOD_NS);
    do begin
      ce = op == "W" || op == "R";
      we = op == "W";
      a = addr;
      if (op == "W") d = word;
      #(PERIOD_NS);
      n = $fscanf(fd, " %s %d %h", op, addr, word);
    end while (n == 3);
    ce = 0;
    we = 0;
    #(PERIOD_NS);
    $finish;
  end
endmodule
