// BAUM timed model: the real sequencer (baum_seq) around a behavioural core. A read's q changes at the clock edge plus
// the sum of the four stages of the read path, each a parameter per mode that the model bench measures on the blocks'
// own runs at one corner. The core keeps the rd and rdone handshake of the transistors: rdone follows rd after the
// wordline and replica delays only while rd is still high, and sae = rd AND rdone latches q, so a sequencer that
// clears rd early loses the read. Energies per access and the standby current are summed and printed at the end.
`timescale 1ns / 1ps

module baum_model #(
    // read path stages, ns (defaults: the plan's budget at ss)
    parameter real T_CLK_RD_FAST    = 1.0,  T_CLK_RD_LOW    = 2.8,  // clk pin to rd and aq: flops, clock buffer
    parameter real T_RD_RWL_FAST    = 1.0,  T_RD_RWL_LOW    = 2.6,  // rd to the far RWL: ctl's wl_en, rowdec
    parameter real T_RWL_RDONE_FAST = 1.1,  T_RWL_RDONE_LOW = 2.6,  // far RWL to rdone: replica
    parameter real T_RDONE_SAE_FAST = 0.3,  T_RDONE_SAE_LOW = 0.8,  // rdone to sae: ctl
    parameter real T_SAE_Q_FAST     = 0.5,  T_SAE_Q_LOW     = 1.2,  // sae to q into the pin load: latch, driver
    parameter real T_RESTORE_FAST   = 1.0,  T_RESTORE_LOW   = 2.0,  // rd's fall to rdone's fall: wordlines, precharge
    // energy and leakage
    parameter real E_READ_PJ_FAST   = 3.0,  E_READ_PJ_LOW   = 1.6,
    parameter real E_WRITE_PJ_FAST  = 3.0,  E_WRITE_PJ_LOW  = 1.6,
    parameter real I_STANDBY_UA_FAST = 0.2, I_STANDBY_UA_LOW = 0.1,
    // supply of the macro, V
    parameter real SUPPLY_V         = 1.8
) (
    input  logic clk, rst_n, ce, we, mode,
    input  logic a0, a1, a2, a3,
    input  logic d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, d11, d12, d13, d14, d15,
    output logic q0, q1, q2, q3, q4, q5, q6, q7, q8, q9, q10, q11, q12, q13, q14, q15
);
  localparam real FAST_MIN_V = 1.62;

  // sequencer, zero-delay RTL
  logic rd_seq, wr_seq, mode_q, rdone;
  logic [3:0] aq_seq;
  logic [15:0] dq_seq;
  baum_seq seq (
      .clk, .rst_n, .ce, .we, .mode, .a0, .a1, .a2, .a3,
      .d0, .d1, .d2, .d3, .d4, .d5, .d6, .d7, .d8, .d9, .d10, .d11, .d12, .d13, .d14, .d15,
      .rdone, .rd(rd_seq), .wr(wr_seq), .mode_q,
      .aq0(aq_seq[0]), .aq1(aq_seq[1]), .aq2(aq_seq[2]), .aq3(aq_seq[3]),
      .dq0(dq_seq[0]), .dq1(dq_seq[1]), .dq2(dq_seq[2]), .dq3(dq_seq[3]), .dq4(dq_seq[4]), .dq5(dq_seq[5]),
      .dq6(dq_seq[6]), .dq7(dq_seq[7]), .dq8(dq_seq[8]), .dq9(dq_seq[9]), .dq10(dq_seq[10]), .dq11(dq_seq[11]),
      .dq12(dq_seq[12]), .dq13(dq_seq[13]), .dq14(dq_seq[14]), .dq15(dq_seq[15]));

  // stage delays of the present mode
  real t_clk_rd, t_rd_rwl, t_rwl_rdone, t_rdone_sae, t_sae_q, t_restore;
  always @* begin
    t_clk_rd    = mode_q ? T_CLK_RD_FAST    : T_CLK_RD_LOW;
    t_rd_rwl    = mode_q ? T_RD_RWL_FAST    : T_RD_RWL_LOW;
    t_rwl_rdone = mode_q ? T_RWL_RDONE_FAST : T_RWL_RDONE_LOW;
    t_rdone_sae = mode_q ? T_RDONE_SAE_FAST : T_RDONE_SAE_LOW;
    t_sae_q     = mode_q ? T_SAE_Q_FAST     : T_SAE_Q_LOW;
    t_restore   = mode_q ? T_RESTORE_FAST   : T_RESTORE_LOW;
  end

  // the flops' outputs reach the core a clock-to-q later; rdone's clear of rd takes as long
  logic rd, wr;
  logic [3:0] aq;
  always @(rd_seq) rd <= #(t_clk_rd) rd_seq;
  always @(wr_seq) wr <= #(t_clk_rd) wr_seq;
  always @(aq_seq) aq <= #(t_clk_rd) aq_seq;

  // read wordline and replica: rdone rises only if rd is still high when the replica bitline trips
  initial rdone = 1'b0;
  always @(posedge rd) begin : replica
    #(t_rd_rwl + t_rwl_rdone);
    rdone = 1'b1;
  end
  always @(negedge rd) begin
    disable replica;
    #(t_restore);
    if (!rd) rdone = 1'b0;
  end

  // sense enable
  logic sae;
  initial sae = 1'b0;
  always @(rd or rdone) sae <= #(t_rdone_sae) rd & rdone;

  // array: a word never written reads X
  logic [15:0] mem[16];
  logic [15:0] written;
  initial written = '0;
  always @(negedge wr) begin
    mem[aq] = dq_seq;
    written[aq] = 1'b1;
  end

  logic [15:0] q;
  initial q = 'x;

  // misuse: q goes to X and a message says why
  int misuse = 0;
  task automatic misused(input string why);
    misuse++;
    $display("baum_model: %.3f ns: %s; q goes to X", $realtime, why);
  endtask

  logic mode_bad = 1'b0;
  always @(posedge clk) begin
    mode_bad = rst_n && ce && mode !== mode_q;
    if (mode_bad) begin
      misused("mode changed on a clock with ce = 1");
      q <= 'x;
    end
  end

  always @(posedge sae) begin
    logic [15:0] word;
    word = mem[aq];
    if (!written[aq]) begin
      misused($sformatf("read of word %0d, never written", aq));
      word = 'x;
    end
    if (mode_bad) word = 'x;
    if (mode_q && SUPPLY_V < FAST_MIN_V) begin
      misused($sformatf("FAST mode at %.2f V, a LOW supply", SUPPLY_V));
      word = 'x;
    end
    q <= #(t_sae_q) word;
  end
  assign {q15, q14, q13, q12, q11, q10, q9, q8, q7, q6, q5, q4, q3, q2, q1, q0} = q;

  // energy: per access, and the standby current over the whole run
  real e_read_pj = 0, e_write_pj = 0;
  int reads = 0, writes = 0;
  always @(posedge rd) begin
    reads++;
    e_read_pj += mode_q ? E_READ_PJ_FAST : E_READ_PJ_LOW;
  end
  always @(posedge wr) begin
    writes++;
    e_write_pj += mode_q ? E_WRITE_PJ_FAST : E_WRITE_PJ_LOW;
  end

  real e_standby_pj = 0, t_mode = 0;
  always @(mode_q) begin
    e_standby_pj += (mode_q ? I_STANDBY_UA_LOW : I_STANDBY_UA_FAST) * SUPPLY_V * ($realtime - t_mode) * 1e-3;
    t_mode = $realtime;
  end

  final begin
    e_standby_pj += (mode_q ? I_STANDBY_UA_FAST : I_STANDBY_UA_LOW) * SUPPLY_V * ($realtime - t_mode) * 1e-3;
    $display("baum_model: %0d reads %.3f pJ, %0d writes %.3f pJ, standby %.3f pJ over %.1f ns, total %.3f pJ",
             reads, e_read_pj, writes, e_write_pj, e_standby_pj, $realtime, e_read_pj + e_write_pj + e_standby_pj);
    $display("baum_model: %0d misuse events", misuse);
  end
endmodule
