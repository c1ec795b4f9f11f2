// Refresh sequencer of the LITHE reference, clocked at 1 kHz on the always-on rail. A cycle
// count on the rising edge walks each 33-cycle refresh, while S1 and SEL1 switch on the falling
// edge and every switch closes only when its partner (G for S1, SEL2 for SEL1) is open, so each
// pair breaks half a cycle before it makes. EN low resets into START, TM is taken once two
// synchronised samples agree, and a refresh that has not reached cycle 2 runs on in the normal
// order whatever TM does. A refresh that was already running when TM=10 is taken finishes in
// the normal order with SEL1 and SEL2 open, and then a TM=10 refresh starts with its full
// precharge, so SEL1 never closes onto an ATEST that may still sit at 0 V.

`timescale 1ns / 1ps

module lithe_seq (
    input  logic       CLK,
    input  logic       EN,
    input  logic [1:0] TM,
    input  logic [5:0] TRIM,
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
    output logic [5:0] TRIM_OUTB
);

  localparam logic [1:0] TM_TRIM = 2'b01;
  localparam logic [1:0] TM_ATEST = 2'b10;
  localparam logic [8:0] NORMAL_LAST = 9'd32;
  localparam logic [8:0] ATEST_LAST = 9'd256;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge EN)
    if (!EN) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Test mode synchroniser and agreement
  logic [1:0] tm_meta, tm_sync, tm_last, mode;
  logic       trim_mode, atest_mode;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      tm_meta <= 2'b00;
      tm_sync <= 2'b00;
      tm_last <= 2'b00;
      mode    <= 2'b00;
    end else begin
      tm_meta <= TM;
      tm_sync <= tm_meta;
      tm_last <= tm_sync;
      if (tm_sync == tm_last) mode <= tm_sync;
    end

  assign trim_mode  = mode == TM_TRIM;
  assign atest_mode = mode == TM_ATEST;

  // Sequence state
  logic       starting;
  logic [1:0] start_count;
  logic [8:0] cycle;
  logic       precharge;
  logic       guard_on_atest;

  logic       next_starting;
  logic [1:0] next_start_count;
  logic [8:0] next_cycle;
  logic       next_precharge;
  logic       next_guard_on_atest;
  logic       entering_refresh;
  logic [8:0] last_cycle;

  logic       core_on, s1_q, s2_q, g_q, sel1_q, sel2_q;

  always_comb begin
    last_cycle       = (atest_mode && guard_on_atest) ? ATEST_LAST : NORMAL_LAST;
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
    end else begin
      next_cycle = cycle + 9'd1;
    end

    // A precharge is owed only by a refresh that starts in TM=10 before the hand-over.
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
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      starting       <= 1'b1;
      start_count    <= 2'd0;
      cycle          <= 9'd2;
      precharge      <= 1'b0;
      guard_on_atest <= 1'b0;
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
      core_on        <= next_cycle <= 9'd3;
      g_q            <= !(next_cycle >= 9'd1 && next_cycle <= 9'd3) && !s1_q;
      s2_q           <= next_cycle == 9'd2 && s1_q;
      sel2_q         <= ((next_cycle == 9'd1 && next_precharge) || (next_cycle == 9'd2 && trim_mode))
                        && !sel1_q;
    end

  // Falling-edge switches
  always_ff @(negedge CLK or negedge reset_n)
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
  // down at once when EN falls, with or without CLK.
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
