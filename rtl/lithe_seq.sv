// Refresh sequencer of the LITHE reference on the always-on rail. Every flop runs from SEQCLK,
// which a glitch-free switch takes from CLK or from the internal oscillator's OSC as CKSEL
// selects, passing only whole pulses of either. A cycle count on the rising edge walks each
// refresh and the hold that RI sets at cycle 0, while S1 and SEL1 switch on the falling edge and
// every switch closes only when its partner (G for S1, SEL2 for SEL1) is open, so each pair
// breaks half a cycle before it makes. EN low resets into START, TM and RI are taken once two
// synchronised samples agree, and a refresh that has not reached cycle 2 runs on in the normal
// order whatever TM does.

`timescale 1ns / 1ps

module lithe_seq (
    input  logic       CLK,
    input  logic       EN,
    input  logic [1:0] TM,
    input  logic [5:0] TRIM,
    input  logic       CKSEL,
    input  logic [1:0] RI,
    input  logic       OSC,
    output logic       BG_EN,
    output logic       BG_ENB,
    output logic       S1,
    output logic       S1B,
    output logic       S2,
    output logic       S2B,
    output logic       G,
    output logic       GB,
    output logic       SEL1,
    output logic       SEL1B,
    output logic       SEL2,
    output logic       SEL2B,
    output logic       EN_OUT,
    output logic       EN_OUTB,
    output logic [5:0] TRIM_OUT,
    output logic [5:0] TRIM_OUTB,
    output logic       OSCEN,
    output logic       OSCENB
);

  localparam logic [1:0] TM_TRIM = 2'b01;
  localparam logic [1:0] TM_ATEST = 2'b10;
  localparam logic [8:0] ATEST_LAST = 9'd256;

  // Clock switch
  // A source is requested only while both flops of the other are empty, so a request left in
  // the other's first flop can never enable both. Each enable changes on its own falling edge,
  // while that clock is low.
  logic clk_meta, clk_on, osc_meta, osc_on;
  logic clk_request, osc_request;
  logic clk_release, osc_release;
  logic clk_reset_n, osc_reset_n;
  logic seq_clock;

  // Kept as nets of their own, so that synthesis leaves an AND gate per source on which the
  // timer infers a clock-gating check. Folded into one AND-OR cell, the OSC side went unchecked.
  (* keep *) logic clk_gated;
  (* keep *) logic osc_gated;

  assign clk_request = !CKSEL && !osc_meta && !osc_on;
  assign osc_request = CKSEL && !clk_meta && !clk_on;

  // The other source's stall counter clears a source that has stopped before releasing. The
  // clear ends as soon as CKSEL turns back, because the counter's own clock may stop next.
  assign clk_reset_n = EN && !(clk_release && CKSEL);
  assign osc_reset_n = EN && !(osc_release && !CKSEL);

  always_ff @(negedge CLK or negedge clk_reset_n)
    if (!clk_reset_n) begin
      clk_meta <= 1'b0;
      clk_on   <= 1'b0;
    end else begin
      clk_meta <= clk_request;
      clk_on   <= clk_meta;
    end

  always_ff @(negedge OSC or negedge osc_reset_n)
    if (!osc_reset_n) begin
      osc_meta <= 1'b0;
      osc_on   <= 1'b0;
    end else begin
      osc_meta <= osc_request;
      osc_on   <= osc_meta;
    end

  // Stall counters
  // Each counts four falling edges of its own clock while it waits for the other source to
  // release, and then clears that source's flops. A source that has not released by then has
  // stopped, so the clear can only end a SEQCLK pulse that has lasted four periods.
  logic [1:0] clk_waiting, osc_waiting;
  logic [1:0] clk_stall, osc_stall;

  always_ff @(negedge CLK or negedge EN)
    if (!EN) begin
      clk_waiting <= 2'b00;
      clk_stall   <= 2'd0;
      osc_release <= 1'b0;
    end else begin
      clk_waiting <= {clk_waiting[0], !CKSEL && (osc_meta || osc_on)};
      if (!clk_waiting[1]) begin
        clk_stall   <= 2'd0;
        osc_release <= 1'b0;
      end else if (clk_stall == 2'd3) osc_release <= 1'b1;
      else clk_stall <= clk_stall + 2'd1;
    end

  always_ff @(negedge OSC or negedge EN)
    if (!EN) begin
      osc_waiting <= 2'b00;
      osc_stall   <= 2'd0;
      clk_release <= 1'b0;
    end else begin
      osc_waiting <= {osc_waiting[0], CKSEL && (clk_meta || clk_on)};
      if (!osc_waiting[1]) begin
        osc_stall   <= 2'd0;
        clk_release <= 1'b0;
      end else if (osc_stall == 2'd3) clk_release <= 1'b1;
      else osc_stall <= osc_stall + 2'd1;
    end

  // Clock gating, timed as a mux of the two port clocks
  assign clk_gated = CLK && clk_on;
  assign osc_gated = OSC && osc_on;
  assign seq_clock = clk_gated || osc_gated;

  // The oscillator runs until both of its flops are empty, so it never stops inside a pulse
  // that SEQCLK passes or with a request left in its first flop.
  assign OSCEN  = EN && (CKSEL || osc_meta || osc_on);
  assign OSCENB = !OSCEN;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge seq_clock or negedge EN)
    if (!EN) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Test mode and interval synchronisers and agreement
  logic [1:0] tm_meta, tm_sync, tm_last, mode;
  logic [1:0] ri_meta, ri_sync, ri_last, ri_word;
  logic       trim_mode, atest_mode;

  always_ff @(posedge seq_clock or negedge reset_n)
    if (!reset_n) begin
      tm_meta <= 2'b00;
      tm_sync <= 2'b00;
      tm_last <= 2'b00;
      mode    <= 2'b00;
      ri_meta <= 2'b00;
      ri_sync <= 2'b00;
      ri_last <= 2'b00;
      ri_word <= 2'b00;
    end else begin
      tm_meta <= TM;
      tm_sync <= tm_meta;
      tm_last <= tm_sync;
      if (tm_sync == tm_last) mode <= tm_sync;
      ri_meta <= RI;
      ri_sync <= ri_meta;
      ri_last <= ri_sync;
      if (ri_sync == ri_last) ri_word <= ri_sync;
    end

  assign trim_mode  = mode == TM_TRIM;
  assign atest_mode = mode == TM_ATEST;

  // Sequence state
  logic       starting;
  logic [1:0] start_count;
  logic [8:0] cycle;
  logic       precharge;
  logic       guard_on_atest;
  logic [1:0] interval;

  logic       next_starting;
  logic [1:0] next_start_count;
  logic [8:0] next_cycle;
  logic       next_precharge;
  logic       next_guard_on_atest;
  logic       entering_refresh;
  logic [8:0] hold_last;
  logic [8:0] last_cycle;

  logic       core_on, s1_q, s2_q, g_q, sel1_q, sel2_q;

  always_comb begin
    case (interval)
      2'd0: hold_last = 9'd32;
      2'd1: hold_last = 9'd65;
      2'd2: hold_last = 9'd131;
      default: hold_last = 9'd263;
    endcase
    last_cycle       = (atest_mode && guard_on_atest) ? ATEST_LAST : hold_last;
    next_starting    = starting;
    next_start_count = start_count;
    next_cycle       = cycle;

    if (starting) begin
      if (start_count == 2'd2) begin
        next_starting = 1'b0;
        next_cycle    = 9'd3;
      end else begin
        next_start_count = start_count + 2'd1;
      end
    end else if (cycle < 9'd2) begin
      next_cycle = cycle + 9'd1;
    end else if (cycle == 9'd2) begin
      next_cycle = trim_mode ? 9'd2 : 9'd3;
    end else if (trim_mode || (atest_mode && !guard_on_atest) || cycle >= last_cycle) begin
      next_cycle = 9'd0;
    end else if (guard_on_atest && !atest_mode) begin
      // Leaving TM=10 refreshes at once in every interval, so SEL1 opens within a cycle.
      next_cycle = 9'd0;
    end else begin
      next_cycle = cycle + 9'd1;
    end

    // A precharge is owed only by a refresh that starts in TM=10 before the hand-over. A refresh
    // already running when TM=10 is taken finishes with SEL1 and SEL2 open, and a TM=10 refresh
    // with its full precharge follows, so SEL1 never closes onto an ATEST still at 0 V.
    entering_refresh    = !starting && next_cycle == 9'd0;
    next_precharge      = precharge;
    next_guard_on_atest = guard_on_atest;
    if (entering_refresh) begin
      next_precharge      = atest_mode && !guard_on_atest;
      next_guard_on_atest = atest_mode && guard_on_atest;
    end else if (cycle == 9'd1 && next_cycle == 9'd2 && precharge && atest_mode) begin
      next_guard_on_atest = 1'b1;
    end else if (trim_mode && next_cycle == 9'd2) begin
      // TM=01 taken within a refresh that had GUARD on ATEST would otherwise park with SEL1
      // closed and SEL2 held open by the interlock. SEL1 opens at the falling edge instead.
      next_guard_on_atest = 1'b0;
    end
  end

  // Rising-edge state and switches
  always_ff @(posedge seq_clock or negedge reset_n)
    if (!reset_n) begin
      starting       <= 1'b1;
      start_count    <= 2'd0;
      cycle          <= 9'd2;
      precharge      <= 1'b0;
      guard_on_atest <= 1'b0;
      interval       <= 2'd0;
      core_on        <= 1'b1;
      g_q            <= 1'b0;
      s2_q           <= 1'b1;
      sel2_q         <= 1'b0;
    end else begin
      starting       <= next_starting;
      start_count    <= next_start_count;
      cycle          <= next_cycle;
      precharge      <= next_precharge;
      guard_on_atest <= next_guard_on_atest;
      if (entering_refresh) interval <= ri_word;
      core_on        <= next_cycle <= 9'd3;
      g_q            <= !(next_cycle >= 9'd1 && next_cycle <= 9'd3) && !s1_q;
      s2_q           <= next_cycle == 9'd2 && s1_q;
      sel2_q         <= ((next_cycle == 9'd1 && next_precharge) || (next_cycle == 9'd2 && trim_mode))
                        && !sel1_q;
    end

  // Falling-edge switches
  always_ff @(negedge seq_clock or negedge reset_n)
    if (!reset_n) begin
      s1_q   <= 1'b1;
      sel1_q <= 1'b0;
    end else begin
      s1_q   <= (cycle == 9'd1 || cycle == 9'd2) && !g_q;
      sel1_q <= guard_on_atest && !sel2_q;
    end

  // Lines to the level shifters
  assign BG_EN     = EN && core_on;
  assign S1        = s1_q;
  assign S2        = s2_q;
  assign G         = g_q;
  assign SEL1      = sel1_q;
  assign SEL2      = sel2_q;

  // The analog enable is the pin itself, so the bias wakes with BG_EN and every block powers
  // down at once when EN falls, with or without a clock.
  assign EN_OUT    = EN;
  assign TRIM_OUT  = TRIM;

  assign BG_ENB    = !BG_EN;
  assign S1B       = !s1_q;
  assign S2B       = !s2_q;
  assign GB        = !g_q;
  assign SEL1B     = !sel1_q;
  assign SEL2B     = !sel2_q;
  assign EN_OUTB   = !EN;
  assign TRIM_OUTB = ~TRIM;

endmodule
