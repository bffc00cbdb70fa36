// Self-checking bench of the sequencer inside the timed model; prints "failures = N"
`timescale 1ns / 1ps

module seq_bench;
  localparam real PERIOD_FAST = 10.0, PERIOD_LOW = 20.0;
  localparam real TOLERANCE = 0.002;

  logic clk = 0, rst_n = 0, ce = 0, we = 0, mode = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;

  baum_model dut (
      .clk, .rst_n, .ce, .we, .mode, .a0(a[0]), .a1(a[1]), .a2(a[2]), .a3(a[3]),
      .d0(d[0]), .d1(d[1]), .d2(d[2]), .d3(d[3]), .d4(d[4]), .d5(d[5]), .d6(d[6]), .d7(d[7]),
      .d8(d[8]), .d9(d[9]), .d10(d[10]), .d11(d[11]), .d12(d[12]), .d13(d[13]), .d14(d[14]), .d15(d[15]),
      .q0(q[0]), .q1(q[1]), .q2(q[2]), .q3(q[3]), .q4(q[4]), .q5(q[5]), .q6(q[6]), .q7(q[7]),
      .q8(q[8]), .q9(q[9]), .q10(q[10]), .q11(q[11]), .q12(q[12]), .q13(q[13]), .q14(q[14]), .q15(q[15]));

  // a second model at a LOW supply, for the uses outside the specification, each of which must put q at X
  logic m_clk = 0, m_rst_n = 1, m_ce = 0, m_we = 0, m_mode = 0;
  logic [3:0] m_a = 0;
  wire [15:0] m_q;
  baum_model #(.SUPPLY_V(1.3)) misused (
      .clk(m_clk), .rst_n(m_rst_n), .ce(m_ce), .we(m_we), .mode(m_mode),
      .a0(m_a[0]), .a1(m_a[1]), .a2(m_a[2]), .a3(m_a[3]),
      .d0(1'b1), .d1(1'b0), .d2(1'b1), .d3(1'b0), .d4(1'b1), .d5(1'b0), .d6(1'b1), .d7(1'b0),
      .d8(1'b1), .d9(1'b0), .d10(1'b1), .d11(1'b0), .d12(1'b1), .d13(1'b0), .d14(1'b1), .d15(1'b0),
      .q0(m_q[0]), .q1(m_q[1]), .q2(m_q[2]), .q3(m_q[3]), .q4(m_q[4]), .q5(m_q[5]), .q6(m_q[6]), .q7(m_q[7]),
      .q8(m_q[8]), .q9(m_q[9]), .q10(m_q[10]), .q11(m_q[11]), .q12(m_q[12]), .q13(m_q[13]), .q14(m_q[14]),
      .q15(m_q[15]));

  task automatic m_cycle(input bit ce_in, we_in, mode_in, input [3:0] addr);
    m_ce = ce_in;
    m_we = we_in;
    m_mode = mode_in;
    m_a = addr;
    #(PERIOD_LOW / 2) m_clk = 1;
    #(PERIOD_LOW / 2) m_clk = 0;
  endtask

  // each misuse: the model's count must rise by one and q must be X by the cycle after
  task automatic misuse_case(input string what, input bit ce_in, we_in, mode_in, input [3:0] addr);
    int counted;
    counted = misused.misuse;
    m_cycle(ce_in, we_in, mode_in, addr);
    m_cycle(0, 0, mode_in, addr);
    if (misused.misuse != counted + 1) fail($sformatf("%s: the model counted %0d misuse events", what, misused.misuse - counted));
    if (m_q !== 16'bx) fail($sformatf("%s: q is %h, not X", what, m_q));
  endtask

  task automatic misuse_cases();
    // a reset held from time 0 has no falling edge for the flops to see, so this one falls after it
    #1 m_rst_n = 0;
    #(PERIOD_LOW) m_rst_n = 1;
    m_cycle(1, 1, 0, 2);
    m_cycle(1, 0, 0, 2);
    m_cycle(0, 0, 0, 2);
    if (m_q !== 16'h5555) fail($sformatf("LOW read at 1.3 V gave %h, not 5555", m_q));
    misuse_case("read of a word never written", 1, 0, 0, 9);
    m_cycle(1, 0, 0, 2);
    misuse_case("mode changed on a clock with ce = 1", 1, 0, 1, 2);
    m_cycle(0, 0, 1, 2);
    misuse_case("FAST mode at a LOW supply", 1, 0, 1, 2);
  endtask

  // scoreboard: its own copy of the array, and for every read the word and the time at which q must change
  int failures = 0, checked = 0, issued = 0;
  logic [15:0] array[16];
  real expect_time[$];
  logic [15:0] expect_word[$];
  logic [15:0] q_next = 'x;  // what q holds once every read due has landed

  task automatic fail(input string what);
    failures++;
    $display("seq_bench: FAIL at %.3f ns: %s", $realtime, what);
  endtask

  function automatic real access_ns(input bit fast);
    if (fast)
      return dut.T_CLK_RD_FAST + dut.T_RD_RWL_FAST + dut.T_RWL_RDONE_FAST + dut.T_RDONE_SAE_FAST + dut.T_SAE_Q_FAST;
    return dut.T_CLK_RD_LOW + dut.T_RD_RWL_LOW + dut.T_RWL_RDONE_LOW + dut.T_RDONE_SAE_LOW + dut.T_SAE_Q_LOW;
  endfunction

  always @(q) begin
    if (expect_time.size() == 0) fail($sformatf("q changed to %h with no read due", q));
    else begin
      if ($realtime < expect_time[0] - TOLERANCE || $realtime > expect_time[0] + TOLERANCE)
        fail($sformatf("q changed at %.3f ns, due at %.3f ns", $realtime, expect_time[0]));
      if (q !== expect_word[0]) fail($sformatf("q is %h, expected %h", q, expect_word[0]));
      void'(expect_time.pop_front());
      void'(expect_word.pop_front());
    end
  end

  // A read's word at its time: a change of q is due only where the word differs from the one before, and q is
  // checked at that time either way.
  task automatic due(input logic [15:0] word, input real t);
    issued++;
    if (word !== q_next) begin
      expect_time.push_back(t);
      expect_word.push_back(word);
    end
    q_next = word;
    fork
      begin
        #(t - $realtime + TOLERANCE);
        if (q !== word) fail($sformatf("q is %h at %.3f ns, expected %h", q, t, word));
        checked++;
      end
    join_none
  endtask

  // One access: inputs set at the cycle's start, clk high for high_ns from half a period later.
  real period = PERIOD_LOW;
  task automatic cycle(input bit ce_in, we_in, input [3:0] addr, input [15:0] data, input real high_ns = -1);
    real high;
    high = high_ns > 0 ? high_ns : period / 2;
    ce = ce_in;
    we = we_in;
    a = addr;
    if (we_in) d = data;
    #(period / 2);
    clk = 1;
    if (ce_in && !we_in) due(array[addr], $realtime + access_ns(dut.mode_q));
    if (ce_in && we_in) array[addr] = data;
    #(high) clk = 0;
    #(period / 2 - high);
  endtask

  task automatic write(input [3:0] addr, input [15:0] data);
    cycle(1, 1, addr, data);
  endtask
  task automatic read(input [3:0] addr, input real high_ns = -1);
    cycle(1, 0, addr, 0, high_ns);
  endtask
  task automatic idle();
    cycle(0, 0, a, 0);
  endtask

  // mode is taken only on an idle clock
  task automatic set_mode(input bit fast);
    mode = fast;
    period = fast ? PERIOD_FAST : PERIOD_LOW;
    idle();
    if (dut.mode_q !== fast) fail($sformatf("mode_q is %b after the idle clock, expected %b", dut.mode_q, fast));
  endtask

  function automatic logic [15:0] checker_word(input int addr, input bit phase);
    logic [15:0] w;
    for (int b = 0; b < 16; b++) w[b] = ((addr + b) % 2) ^ phase;
    return w;
  endfunction

  // every address written then read, with random and checkerboard data
  // Icarus loses an automatic seed's update when $random(seed) is itself a task's argument: draw into word first.
  task automatic sweep(input int seed_base);
    int seed;
    logic [15:0] word;
    seed = seed_base;
    for (int i = 0; i < 16; i++) begin
      word = $random(seed);
      write(i, word);
    end
    for (int i = 0; i < 16; i++) read(i);
    for (int phase = 0; phase < 2; phase++) begin
      for (int i = 0; i < 16; i++) write(i, checker_word(i, phase));
      for (int i = 15; i >= 0; i--) read(i);
    end
  endtask

  task automatic mixed(input int seed_base);
    int seed;
    logic [15:0] word;
    seed = seed_base;
    // back-to-back reads of the same and of different words
    read(3);
    read(3);
    read(12);
    // writes between reads
    for (int i = 0; i < 8; i++) begin
      word = $random(seed);
      write(i, word);
      read(i);
      write(15 - i, ~array[i]);
      read(15 - i);
    end
    // reads whose clock is high for a tenth of the cycle: the read ends on rdone, not on the clock
    for (int i = 0; i < 16; i += 5) read(i, period / 10);
    idle();
  endtask

  initial begin
    // power-up in reset
    #(PERIOD_LOW);
    rst_n = 1;
    #(PERIOD_LOW / 2);

    set_mode(1);
    sweep(11);
    mixed(12);

    set_mode(0);
    sweep(21);
    mixed(22);

    // reset in mid-run, half a nanosecond into a read, which is then lost; the array keeps its words and the
    // sequencer comes back in LOW
    set_mode(1);
    ce = 1;
    we = 0;
    a = 7;
    #(period / 2);
    clk = 1;
    #0.5 rst_n = 0;
    #(period / 2 - 0.5) clk = 0;
    #(period / 2);
    rst_n = 1;
    if (dut.mode_q !== 1'b0) fail("mode_q is not LOW after reset");
    period = PERIOD_LOW;
    idle();
    for (int i = 0; i < 16; i++) read(i);
    set_mode(1);
    for (int i = 0; i < 16; i++) read(i);
    idle();
    idle();

    misuse_cases();
    if (expect_time.size() != 0) fail($sformatf("%0d reads never changed q", expect_time.size()));
    if (dut.misuse != 0) fail($sformatf("the model reported %0d misuse events", dut.misuse));
    if (checked != issued || issued < 150) fail($sformatf("%0d reads issued, %0d checked", issued, checked));
    $display("seq_bench: %0d reads checked", checked);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
