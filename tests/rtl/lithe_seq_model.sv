// Reference model of the refresh sequencer, from the sequence and mode tables, on SEQCLK
`timescale 1ns / 1ps

module lithe_seq_model (
    input  logic       CLK,
    input  logic       EN,
    input  logic [1:0] TM,
    input  logic [5:0] TRIM,
    input  logic [1:0] RI,
    output logic       BG_EN,
    output logic       S1,
    output logic       S2,
    output logic       G,
    output logic       SEL1,
    output logic       SEL2,
    output logic       EN_OUT,
    output logic [5:0] TRIM_OUT
);

  localparam bit [1:0] NORMAL = 2'b00;
  localparam bit [1:0] TRIMMING = 2'b01;
  localparam bit [1:0] ATEST = 2'b10;
  localparam int ATEST_HOLD_END = 256;

  // Sequence state
  int       enabled_edges;
  bit       starting;
  int       start_cycles;
  int       cycle;
  bit [1:0] word;
  bit [1:0] tm_samples[3];
  bit [1:0] ri_word;
  bit [1:0] ri_samples[3];
  bit [1:0] interval;
  bit       precharging;
  bit       guarding;

  // Switch state, closed = 1
  bit core, s1_closed, s2_closed, g_closed, sel1_closed, sel2_closed;
  bit s1_at_fall, sel1_at_fall;

  task automatic reset_all;
    enabled_edges = 0;
    starting      = 1'b1;
    start_cycles  = 0;
    cycle         = 0;
    word          = NORMAL;
    foreach (tm_samples[i]) tm_samples[i] = NORMAL;
    ri_word       = 2'b00;
    foreach (ri_samples[i]) ri_samples[i] = 2'b00;
    interval      = 2'b00;
    precharging   = 1'b0;
    guarding      = 1'b0;
    core          = 1'b1;
    s1_closed     = 1'b1;
    s2_closed     = 1'b1;
    g_closed      = 1'b0;
    sel1_closed   = 1'b0;
    sel2_closed   = 1'b0;
    s1_at_fall    = 1'b1;
    sel1_at_fall  = 1'b0;
  endtask

  // Two synchroniser stages, then a word is taken when two successive synchronised samples
  // agree. The sample arrays hold the samples of the last three active edges, newest first.
  task automatic take_word;
    if (tm_samples[1] == tm_samples[2]) word = tm_samples[1];
    tm_samples[2] = tm_samples[1];
    tm_samples[1] = tm_samples[0];
    tm_samples[0] = TM;
    if (ri_samples[1] == ri_samples[2]) ri_word = ri_samples[1];
    ri_samples[2] = ri_samples[1];
    ri_samples[1] = ri_samples[0];
    ri_samples[0] = RI;
  endtask

  function automatic int hold_end;
    return 33 * (1 << interval) - 1;
  endfunction

  function automatic int next_cycle(input bit [1:0] mode);
    // a refresh short of cycle 2 runs on whatever TM does
    if (cycle < 2) return cycle + 1;

    // TM=01 parks in cycle 2, and leaving it continues from cycle 3
    if (cycle == 2) return mode == TRIMMING ? 2 : 3;

    // from the hold, TM=01, TM=10 while GUARD is off ATEST, and any other word while GUARD is
    // on ATEST, start a refresh at once
    if (mode == TRIMMING) return 0;
    if ((mode == ATEST) != guarding) return 0;

    if (cycle >= (mode == ATEST ? ATEST_HOLD_END : hold_end())) return 0;
    return cycle + 1;
  endfunction

  task automatic step(input int next, input bit [1:0] mode, input bit [1:0] ri_mode);
    // A refresh started in TM=10 owes ATEST its precharge. Leaving TM=10 lets GUARD off ATEST
    // at the next refresh. The interval is fixed for the hold that follows.
    if (next == 0) begin
      precharging = mode == ATEST && !guarding;
      if (mode != ATEST) guarding = 1'b0;
      interval = ri_mode;
    end

    // GUARD takes ATEST over in cycle 2 of a precharged refresh if TM=10 still holds
    if (cycle == 1 && next == 2 && precharging && mode == ATEST) guarding = 1'b1;

    // The trim state has VBG on ATEST, so GUARD must come off it there.
    if (next == 2 && mode == TRIMMING) guarding = 1'b0;

    cycle = next;

    // Rising-edge switches
    core = cycle <= 3;
    g_closed = !(cycle >= 1 && cycle <= 3);
    s2_closed = cycle == 2;
    sel2_closed = (cycle == 1 && precharging) || (cycle == 2 && mode == TRIMMING && !sel1_closed);

    // Falling-edge switches, half a cycle later
    s1_at_fall = cycle == 1 || cycle == 2;
    sel1_at_fall = guarding && !sel2_closed;
  endtask

  task automatic rising;
    bit [1:0] mode, ri_mode;

    // reset synchroniser
    if (enabled_edges < 2) begin
      enabled_edges++;
      return;
    end

    mode = word;
    ri_mode = ri_word;
    take_word();

    // START: three cycles after the release, then on from cycle 3
    if (starting) begin
      start_cycles++;
      if (start_cycles == 3) begin
        starting = 1'b0;
        step(3, mode, ri_mode);
      end
      return;
    end

    step(next_cycle(mode), mode, ri_mode);
  endtask

  initial reset_all();

  always @(negedge EN) reset_all();

  always @(posedge CLK)
    if (EN !== 1'b1) reset_all();
    else rising();

  always @(negedge CLK)
    if (EN === 1'b1) begin
      s1_closed   = s1_at_fall;
      sel1_closed = sel1_at_fall;
    end

  // Lines
  assign BG_EN    = EN && core;
  assign S1       = s1_closed;
  assign S2       = s2_closed;
  assign G        = g_closed;
  assign SEL1     = sel1_closed;
  assign SEL2     = sel2_closed;
  assign EN_OUT   = EN;
  assign TRIM_OUT = TRIM;

endmodule
