// Randomised testbench of lithe_seq against its reference model
`timescale 1ns / 1ps

module lithe_seq_bench;

  localparam realtime HALF = 500_000.0;
  localparam int NORMAL_PERIOD = 33;
  localparam int ATEST_PERIOD = 257;

  logic       CLK = 1'b0;
  logic       EN;
  logic [1:0] TM = 2'b00;
  logic [5:0] TRIM = 6'd32;
  logic       CKSEL = 1'b0;
  logic [1:0] RI = 2'b00;
  logic       OSC = 1'b0;

  // CLK stays on its 1 ms grid, and stops at whatever level it has when clk_running falls.
  bit clk_running = 1'b1;

  always #(HALF) if (clk_running) CLK = !CLK;

  // Sequencer
  wire BG_EN, BG_ENB, S1, S1B, S2, S2B, G, GB, SEL1, SEL1B, SEL2, SEL2B, EN_OUT, EN_OUTB;
  wire [5:0] TRIM_OUT, TRIM_OUTB;
  wire OSCEN, OSCENB;

  lithe_seq dut (.*);

  wire SEQCLK = dut.seq_clock;

  // Oscillator
  // Three settings within the 0.75 to 1.25 kHz and 45 to 55 % of OSC, none a simple ratio of
  // CLK, so the phase between the two walks. The half ns on every phase keeps OSC edges off the
  // whole ns on which CLK and every other input move. OSC starts with a whole high phase
  // osc_start after OSCEN rises, and is held low while OSCEN is low or osc_frozen stops it.
  localparam int OSC_SETTINGS = 3;
  realtime osc_highs[OSC_SETTINGS], osc_lows[OSC_SETTINGS];
  string   osc_names[OSC_SETTINGS];

  initial begin
    osc_highs = '{362_903.5, 510_203.5, 723_683.5};
    osc_lows  = '{443_547.5, 510_204.5, 592_105.5};
    osc_names = '{"1.24 kHz 45 %", "0.98 kHz 50 %", "0.76 kHz 55 %"};
  end

  int      osc_setting = 1;
  realtime osc_high = 510_203.5, osc_low = 510_204.5;
  realtime osc_start = 600_000.25;
  bit      osc_frozen = 1'b0;

  always begin
    wait (OSCEN === 1'b1 && !osc_frozen);
    fork
      begin
        #(osc_start);
        forever begin
          OSC = 1'b1;
          #(osc_high);
          OSC = 1'b0;
          #(osc_low);
        end
      end
      wait (OSCEN !== 1'b1 || osc_frozen);
    join_any
    disable fork;
    if (!osc_frozen) OSC = 1'b0;
    wait (!osc_frozen || OSCEN !== 1'b1);
    if (OSCEN !== 1'b1) OSC = 1'b0;
  end

  function automatic realtime osc_period;
    return osc_high + osc_low;
  endfunction

  // Shortest phases of the clocks in use, against which SEQCLK's pulses are judged
  function automatic realtime shortest_high;
    return osc_high < HALF ? osc_high : HALF;
  endfunction

  function automatic realtime shortest_low;
    return osc_low < HALF ? osc_low : HALF;
  endfunction

  // Half cycle of the source in use, the shorter phase of OSC
  function automatic realtime half_now;
    if (dut.osc_on !== 1'b1) return HALF;
    return osc_high < osc_low ? osc_high : osc_low;
  endfunction

  // Reference model
  wire model_bg_en, model_s1, model_s2, model_g, model_sel1, model_sel2, model_en;
  wire [5:0] model_trim;

  lithe_seq_model model (
      .CLK     (SEQCLK),
      .EN      (EN),
      .TM      (TM),
      .TRIM    (TRIM),
      .RI      (RI),
      .BG_EN   (model_bg_en),
      .S1      (model_s1),
      .S2      (model_s2),
      .G       (model_g),
      .SEL1    (model_sel1),
      .SEL2    (model_sel2),
      .EN_OUT  (model_en),
      .TRIM_OUT(model_trim)
  );

  // The 26 lines in d_cosim order, each followed by its complement
  wire [0:25] got = {BG_EN, BG_ENB, S1, S1B, S2, S2B, G, GB, SEL1, SEL1B, SEL2, SEL2B,
                     EN_OUT, EN_OUTB, TRIM_OUT[0], TRIM_OUTB[0], TRIM_OUT[1], TRIM_OUTB[1],
                     TRIM_OUT[2], TRIM_OUTB[2], TRIM_OUT[3], TRIM_OUTB[3], TRIM_OUT[4],
                     TRIM_OUTB[4], TRIM_OUT[5], TRIM_OUTB[5]};
  wire [0:12] expected = {model_bg_en, model_s1, model_s2, model_g, model_sel1, model_sel2,
                          model_en, model_trim[0], model_trim[1], model_trim[2], model_trim[3],
                          model_trim[4], model_trim[5]};

  function automatic string line_name(input int index);
    string name;
    case (index / 2)
      0: name = "BG_EN";
      1: name = "S1";
      2: name = "S2";
      3: name = "G";
      4: name = "SEL1";
      5: name = "SEL2";
      6: name = "EN_OUT";
      default: name = "TRIM_OUT";
    endcase
    if (index % 2) name = {name, "B"};
    if (index >= 14) name = $sformatf("%s[%0d]", name, index / 2 - 7);
    return name;
  endfunction

  // Bookkeeping
  int    checks = 0;
  int    failures = 0;
  int    shown = 0;
  int    shown_max = 40;
  int    seed = 0;
  string action = "power-up";

  function automatic string state_text;
    if (EN !== 1'b1) return "EN low";
    if (model.starting) return "START";
    if (model.guarding) return $sformatf("cycle %0d, GUARD on ATEST", model.cycle);
    return $sformatf("cycle %0d", model.cycle);
  endfunction

  function automatic string clock_text;
    string source;
    if (dut.clk_on === 1'b1) source = "on CLK";
    else if (dut.osc_on === 1'b1) source = "on OSC";
    else source = "switching";
    return $sformatf("%s, CKSEL %b, OSC %s", source, CKSEL, osc_names[osc_setting]);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (shown < shown_max) begin
      shown++;
      $display("FAIL seed %0d at %0.3f ms, %s, word %b, TM %b, RI %b, %s, after %s: %s", seed,
               $realtime / 1.0e6, state_text(), model.word, TM, RI, clock_text(), action, what);
    end
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  task automatic compare(input string when);
    logic oscen_expected;
    for (int i = 0; i < 26; i++) begin
      checks++;
      if (got[i] !== (i % 2 ? !expected[i/2] : expected[i/2]))
        fail($sformatf("%s: %s is %b, model %b", when, line_name(i), got[i],
                       i % 2 ? !expected[i/2] : expected[i/2]));
    end

    // OSCEN holds the oscillator on until both of its flops are empty.
    oscen_expected = EN && (CKSEL || dut.osc_meta || dut.osc_on);
    checks += 2;
    if (OSCEN !== oscen_expected)
      fail($sformatf("%s: OSCEN is %b, expected %b", when, OSCEN, oscen_expected));
    if (OSCENB !== !oscen_expected)
      fail($sformatf("%s: OSCENB is %b, expected %b", when, OSCENB, !oscen_expected));
  endtask

  // Every half cycle of SEQCLK, a third of the shortest phase after the edge. Stimulus moves on
  // whole ns, and the half ns keeps every comparison clear of an input change.
  always @(SEQCLK) begin
    #(120_000.5);
    compare("half cycle");
    checks += 2;
    if (S1 === 1'b1 && G === 1'b1) fail("S1 and G closed together");
    if (SEL1 === 1'b1 && SEL2 === 1'b1) fail("SEL1 and SEL2 closed together");
  end

  // Optional trace of a window, in ms
  realtime trace_from = -1.0, trace_to = -1.0;

  always @(SEQCLK) begin
    #(120_000.5);
    if ($realtime >= trace_from * 1.0e6 && $realtime <= trace_to * 1.0e6)
      $display("%9.3f ms SEQCLK %b EN %b TM %b RI %b word %b %-26s lines %b model %b",
               $realtime / 1.0e6, SEQCLK, EN, TM, RI, model.word, state_text(),
               {BG_EN, S1, S2, G, SEL1, SEL2}, expected[0:5]);
  end

  // EN, TRIM and CKSEL act without a clock
  always @(EN or TRIM or CKSEL) begin
    #1;
    compare("after an input change");
  end

  // Pairs never closed together, at any instant
  always @(S1 or G) begin
    #0.001;
    checks++;
    if (S1 === 1'b1 && G === 1'b1) fail("S1 and G closed together");
  end

  always @(SEL1 or SEL2) begin
    #0.001;
    checks++;
    if (SEL1 === 1'b1 && SEL2 === 1'b1) fail("SEL1 and SEL2 closed together");
  end

  // Break before make by half a cycle, the shortest phase in use, while EN is high. EN low
  // closes S1 and S2 and opens G at once by design, so those moves are left to the model
  // comparison.
  realtime s1_moved = -1.0e12, g_moved = -1.0e12, sel1_moved = -1.0e12, sel2_moved = -1.0e12;
  realtime s1_closing, s2_closing, g_closing, sel1_closing, sel2_closing;

  always @(S1) s1_moved = $realtime;
  always @(G) g_moved = $realtime;
  always @(SEL1) sel1_moved = $realtime;
  always @(SEL2) sel2_moved = $realtime;

  always @(posedge S1) begin
    s1_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(G === 1'b0 && s1_closing - g_moved >= shortest_high() - 1.0,
            "S1 closes only after G has been open for half a cycle");
  end

  always @(posedge G) begin
    g_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(S1 === 1'b0 && g_closing - s1_moved >= shortest_low() - 1.0,
            "G closes only after S1 has been open for half a cycle");
  end

  always @(posedge S2) begin
    s2_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(S1 === 1'b1 && s2_closing - s1_moved >= shortest_low() - 1.0,
            "S2 closes only after S1 has been closed for half a cycle");
  end

  always @(posedge SEL1) begin
    sel1_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(SEL2 === 1'b0 && sel1_closing - sel2_moved >= shortest_high() - 1.0,
            "SEL1 closes only after SEL2 has been open for half a cycle");
  end

  always @(posedge SEL2) begin
    sel2_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(SEL1 === 1'b0 && sel2_closing - sel1_moved >= shortest_low() - 1.0,
            "SEL2 closes only after SEL1 has been open for half a cycle");
  end

  // Clock switch: one enable at a time, SEQCLK rising only with an enabled source's rising
  // edge, and no SEQCLK phase shorter than the same phase of the clocks in use. EN low cuts
  // SEQCLK at once by design.
  realtime clk_rose = -1.0, osc_rose = -1.0, seq_moved = 0.0, seq_rose = 0.0, seq_rose_before = 0.0;
  realtime seq_high_min = 1.0e12, seq_low_min = 1.0e12;

  always @(posedge CLK) clk_rose = $realtime;
  always @(posedge OSC) osc_rose = $realtime;

  always @(dut.clk_on or dut.osc_on) begin
    #0.001;
    checks++;
    if (dut.clk_on === 1'b1 && dut.osc_on === 1'b1) fail("clk_on and osc_on set together");
  end

  always @(posedge SEQCLK) begin
    realtime rise;
    rise = $realtime;
    seq_rose_before = seq_rose;
    seq_rose = rise;
    #0.001;
    if (EN === 1'b1) begin
      checks++;
      if (!((dut.clk_on === 1'b1 && clk_rose == rise) || (dut.osc_on === 1'b1 && osc_rose == rise)))
        fail("SEQCLK rose without a rising edge of its enabled source");
    end
  end

  always @(SEQCLK) begin
    realtime width;
    width = $realtime - seq_moved;
    seq_moved = $realtime;
    if (EN === 1'b1) begin
      checks++;
      if (SEQCLK === 1'b0) begin
        if (width < seq_high_min) seq_high_min = width;
        if (width < shortest_high() - 1.0)
          fail($sformatf("SEQCLK high for %0.1f us", width / 1.0e3));
      end else begin
        if (width < seq_low_min) seq_low_min = width;
        if (width < shortest_low() - 1.0)
          fail($sformatf("SEQCLK low for %0.1f us", width / 1.0e3));
      end
    end
  end

  // Coverage of taken words: from, to, cycle (33 for any later cycle of a TM=10 hold), and
  // whether GUARD was on ATEST
  int       taken[4][4][34][2];
  bit [1:0] word_seen = 2'b00, word_from, word_to;

  always @(model.word) begin
    word_from = word_seen;
    word_to   = model.word;
    word_seen = model.word;
    if (EN === 1'b1) begin
      #1;
      taken[word_from][word_to][model.cycle > 32 ? 33 : model.cycle][model.guarding]++;
    end
  end

  int pulses[3];
  int skews[2][3];
  int drops[36];
  int trim_moves[6][2];
  int edges = 0;

  always @(posedge SEQCLK) edges++;

  logic [5:0] trim_seen;

  always @(TRIM) begin
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (TRIM[bit_index] !== trim_seen[bit_index] && EN === 1'b1)
        trim_moves[bit_index][TRIM[bit_index]]++;
    trim_seen = TRIM;
  end

  // Random draws
  integer random_state;

  function automatic int draw(input int low, input int high);
    int unsigned value;
    value = $random(random_state);
    return low + int'(value % (high - low + 1));
  endfunction

  // Waits a random time into the half cycle just begun, clear of both edges and of its middle.
  task automatic into_half;
    int half, offset;
    half = int'(half_now());
    offset = draw(0, 1) ? draw(half / 100, half * 48 / 100)
                        : draw(half * 52 / 100, half * 99 / 100);
    #(offset);
  endtask

  // Waits for the rising edge into the given cycle of a running sequence.
  task automatic reach(input int wanted, input int limit);
    for (int count = 0; count < limit; count++) begin
      @(posedge SEQCLK);
      #1;
      if (EN === 1'b1 && !model.starting && model.cycle == wanted) return;
    end
    check(1'b0, $sformatf("stimulus: cycle %0d not reached within %0d cycles", wanted, limit));
  endtask

  // A word is taken at the fourth rising edge after TM changes, the edge into the target
  // cycle, so TM changes within cycle target - 4, in the given half (-1 for either).
  task automatic aim(input int target, input int period, input int half = -1);
    reach((target - 4 + period) % period, 2 * ATEST_PERIOD + 40);
    if (half == 1 || (half < 0 && draw(0, 1))) begin
      @(negedge SEQCLK);
      into_half();
    end else if (half == 0) begin
      #(draw(5_000, 240_000));
    end else begin
      into_half();
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge SEQCLK);
  endtask

  // SEQCLK stops while EN is low, so EN's own waits count CLK.
  task automatic clock_cycles(input int count);
    repeat (count) @(posedge CLK);
  endtask

  task automatic wait_until_running;
    for (int count = 0; count < 12; count++) begin
      @(posedge SEQCLK);
      #1;
      if (!model.starting) return;
    end
    check(1'b0, "stimulus: START did not end");
  endtask

  task automatic set_tm(input bit [1:0] word);
    action = $sformatf("TM %b to %b", TM, word);
    TM = word;
  endtask

  task automatic enable;
    if (EN === 1'b1) return;
    @(posedge CLK);
    into_half();
    EN = 1'b1;
    action = "EN high";
    wait_until_running();
  endtask

  // Steady TM=00 refreshes with GUARD off ATEST
  task automatic to_normal;
    enable();
    if (TM != 2'b00) begin
      @(posedge SEQCLK);
      into_half();
      set_tm(2'b00);
    end
    for (int count = 0; count < 2 * ATEST_PERIOD + 40; count++) begin
      @(posedge SEQCLK);
      #1;
      if (model.word == 2'b00 && !model.guarding && !model.starting && model.cycle > 3) return;
    end
    check(1'b0, "stimulus: TM 00 refreshes not reached");
  endtask

  // TM=10 hold with GUARD on ATEST
  task automatic to_atest_hold;
    enable();
    if (TM != 2'b10) begin
      @(posedge SEQCLK);
      into_half();
      set_tm(2'b10);
    end
    for (int count = 0; count < 2 * ATEST_PERIOD + 40; count++) begin
      @(posedge SEQCLK);
      #1;
      if (model.word == 2'b10 && model.guarding && model.cycle > 3) return;
    end
    check(1'b0, "stimulus: TM 10 hold not reached");
  endtask

  // Parked in the TM=01 state
  task automatic to_trim;
    enable();
    if (TM != 2'b01) begin
      @(posedge SEQCLK);
      into_half();
      set_tm(2'b01);
    end
    for (int count = 0; count < 60; count++) begin
      @(posedge SEQCLK);
      #1;
      if (model.word == 2'b01 && model.cycle == 2 && model.sel2_closed) return;
    end
    check(1'b0, "stimulus: TM 01 state not reached");
  endtask

  task automatic change_trim;
    TRIM = 6'(draw(0, 63));
    action = $sformatf("TRIM to %0d", TRIM);
  endtask

  // Word changes from steady refreshes, the new word taken in the target cycle. A skew of 0
  // or more sets the bits of TM=11 one after the other with that many rising edges between
  // them, and -1 sets TM at once.
  task automatic from_normal(input bit [1:0] word, input int target, input int skew);
    int first;
    to_normal();
    aim(target, NORMAL_PERIOD, skew == 0 ? 0 : -1);
    if (skew < 0) begin
      set_tm(word);
      action = $sformatf("TM 00 to %b aimed at cycle %0d", word, target);
    end else begin
      first = draw(0, 1);
      TM[first] = 1'b1;
      if (skew == 0) begin
        // both bits before the same rising edge
        @(negedge SEQCLK);
        #(draw(5_000, 240_000));
      end else begin
        repeat (skew) @(posedge SEQCLK);
        into_half();
      end
      TM[1-first] = 1'b1;
      if (skew <= 2) skews[first][skew]++;
      action = $sformatf("TM 00 to 11, bit %0d first, %0d edges apart, aimed at cycle %0d",
                         first, skew, target);
    end

    case (word)
      2'b01: wait_cycles(draw(4, 12));
      2'b10: wait_cycles(draw(0, 3) == 0 ? draw(260, 300) : draw(4, 40));
      default: wait_cycles(draw(4, 40));
    endcase
  endtask

  // TM pulses spanning 1 to 3 rising edges
  task automatic pulse(input bit [1:0] word, input int span, input int target);
    to_normal();
    aim(target, NORMAL_PERIOD);
    set_tm(word);
    repeat (span) @(posedge SEQCLK);
    into_half();
    set_tm(2'b00);
    action = $sformatf("TM %b pulse over %0d edges aimed at cycle %0d", word, span, target);
    if (word == 2'b01 && span <= 2) pulses[span]++;
    wait_cycles(draw(6, 40));
  endtask

  // Leaving the TM=10 hold, the new word taken in the target cycle of its 257-cycle period
  task automatic from_atest(input bit [1:0] word, input int target);
    to_atest_hold();
    aim(target, ATEST_PERIOD);
    set_tm(word);
    action = $sformatf("TM 10 to %b aimed at cycle %0d of the TM 10 period", word, target);
    wait_cycles(draw(6, 40));
  endtask

  // Leaving the TM=01 state
  task automatic from_trim(input bit [1:0] word);
    to_trim();
    wait_cycles(draw(0, 5));
    if (draw(0, 1)) @(negedge SEQCLK);
    into_half();
    set_tm(word);
    action = $sformatf("TM 01 to %b", word);
    wait_cycles(draw(4, 40));
  endtask

  // EN low for part of a half cycle up to a few cycles, then high again
  task automatic drop_enable;
    int where;
    if (!model.starting && model.guarding && model.cycle > 32) where = 35;
    else if (model.starting) where = 33;
    else if (model.word == 2'b01 && model.cycle == 2) where = 34;
    else if (model.word == 2'b00 && !model.guarding && model.cycle <= 32) where = model.cycle;
    else where = -1;
    if (where >= 0) drops[where]++;

    action = {"EN low in ", state_text()};
    EN = 1'b0;
    case (draw(0, 3))
      0: #(draw(1_000, 4_000));
      1: begin
        @(CLK);
        into_half();
      end
      default: begin
        if (draw(0, 1)) change_trim();
        if (draw(0, 2) == 0) TM = 2'(draw(0, 3));
        clock_cycles(draw(1, 4));
        if (draw(0, 1)) @(negedge CLK);
        into_half();
      end
    endcase
    EN = 1'b1;
    action = "EN high again";
  endtask

  task automatic drop_at(input int target);
    to_normal();
    reach(target, (NORMAL_PERIOD << 3) + 4);
    if (draw(0, 1)) @(negedge SEQCLK);
    into_half();
    drop_enable();
    wait_until_running();
    wait_cycles(draw(0, 6));
  endtask

  // Any word at any time, from whatever state the sequence is in
  task automatic random_change;
    int flipped;
    wait_cycles(draw(0, 3) == 0 ? draw(20, 300) : draw(0, 12));
    if (draw(0, 1)) @(negedge SEQCLK);
    into_half();
    case (draw(0, 9))
      0: change_trim();
      1: drop_enable();
      2: begin
        flipped = draw(0, 1);
        TM[flipped] = !TM[flipped];
        action = $sformatf("TM bit change to %b", TM);
      end
      default: set_tm(2'(draw(0, 3)));
    endcase
  endtask

  // Oscillator settings change only while OSC is held, since the oscillator reads them live.
  task automatic use_oscillator(input int setting);
    if (OSCEN === 1'b1) check(1'b0, "stimulus: OSC setting changed while OSC runs");
    osc_setting = setting;
    osc_high = osc_highs[setting];
    osc_low = osc_lows[setting];
  endtask

  // Switch figures
  int      switches[2][OSC_SETTINGS];
  realtime gap_longest[2], gap_shortest[2];

  initial foreach (gap_longest[i]) begin
    gap_longest[i] = 0.0;
    gap_shortest[i] = 1.0e12;
  end

  // Waits until the source that CKSEL selects is enabled and has given SEQCLK its first rising
  // edge, within limit. A whole switch leaves SEQCLK without a rising edge for at most the gap
  // given.
  task automatic await_switch(input real limit, input real gap_limit, input string what);
    realtime began, gap;
    bit      to_oscillator;
    to_oscillator = CKSEL;
    began = $realtime;
    fork
      begin
        if (to_oscillator) wait (dut.osc_on === 1'b1);
        else wait (dut.clk_on === 1'b1);
        @(posedge SEQCLK);
        #0.002;
      end
      #(limit);
    join_any
    disable fork;

    checks++;
    if ((to_oscillator ? dut.osc_on : dut.clk_on) !== 1'b1 || seq_rose < began) begin
      fail($sformatf("%s: the switch to %s did not complete within %0.2f ms", what,
                     to_oscillator ? "OSC" : "CLK", limit / 1.0e6));
      return;
    end
    switches[to_oscillator][osc_setting]++;
    if (gap_limit > 0.0 && seq_rose_before > 0.0) begin
      gap = seq_rose - seq_rose_before;
      if (gap > gap_longest[to_oscillator]) gap_longest[to_oscillator] = gap;
      if (gap < gap_shortest[to_oscillator]) gap_shortest[to_oscillator] = gap;
      check(gap <= gap_limit, $sformatf("%s: SEQCLK stopped for %0.2f ms in the switch", what,
                                        gap / 1.0e6));
    end
  endtask

  // Completion and gap bounds: two falling edges of the old source, then two of the new one and
  // its low phase, with OSC's start-up when it was off
  function automatic realtime to_oscillator_gap;
    return 2.0 * HALF + osc_start + 3.0 * osc_period();
  endfunction

  function automatic realtime to_clock_gap;
    return osc_period() + 6.0 * HALF;
  endfunction

  task automatic select(input bit oscillator, input string what);
    CKSEL = oscillator;
    action = $sformatf("CKSEL to %b %s", oscillator, what);
    await_switch((oscillator ? to_oscillator_gap() : to_clock_gap()) + 2.0 * HALF,
                 oscillator ? to_oscillator_gap() : to_clock_gap(), what);
  endtask

  task automatic use_source(input bit oscillator);
    enable();
    if (CKSEL === oscillator && (oscillator ? dut.osc_on : dut.clk_on) === 1'b1) return;
    @(posedge SEQCLK);
    into_half();
    select(oscillator, "to change source");
  endtask

  // On CLK with the oscillator held, ready for a new OSC setting
  task automatic back_to_clock;
    use_source(1'b0);
    while (OSCEN === 1'b1) @(posedge CLK);
  endtask

  function automatic int phase_bin(input real at, input real period, input int parts);
    return int'($floor((at - period * $floor(at / period)) / period * parts));
  endfunction

  // Switch sweep at one OSC setting. CKSEL rises at each sixteenth of CLK's period with OSC
  // starting at each eighth of its own, and falls at each sixteenth of OSC's period paired with
  // each eighth of CLK's. CKSEL pulses of 0.3 to 4.8 ms then turn back mid-switch.
  task automatic switch_sweep(input int setting);
    realtime at;
    int      tries;
    back_to_clock();
    use_oscillator(setting);
    for (int clock_phase = 0; clock_phase < 16; clock_phase++)
      for (int start = 0; start < 8; start++) begin
        osc_start = 100_000.25 + $floor(osc_period() * start / 8.0);
        wait_cycles(draw(1, 3));
        @(posedge CLK);
        #(clock_phase * 62_500 + 7);
        select(1'b1, $sformatf("at CLK phase %0d/16, OSC start %0d/8", clock_phase, start));
        wait_cycles(draw(2, 4));

        // OSC phase clock_phase, CLK phase start, found where the two phases walk past
        for (tries = 0; tries < 400; tries++) begin
          @(posedge OSC);
          at = $realtime + $floor(osc_period() * clock_phase / 16.0) + 0.1;
          if (phase_bin(at, 2.0 * HALF, 8) == start) break;
        end
        #(at - $realtime);
        select(1'b0, $sformatf("at OSC phase %0d/16, CLK phase %0d/8", clock_phase, start));
        while (OSCEN === 1'b1) @(posedge CLK);
      end

    for (int length = 1; length <= 16; length++) begin
      wait_cycles(draw(2, 5));
      @(posedge CLK);
      #(draw(1_000, 990_000));
      CKSEL = 1'b1;
      #(length * 300_000);
      action = $sformatf("CKSEL high for %0.1f ms", length * 0.3);
      select(1'b0, action);
      while (OSCEN === 1'b1) @(posedge CLK);
    end
    osc_start = 600_000.25;
  endtask

  // CKSEL rises and CLK stops after 0, 1 or 2 of its falling edges, high or low, here or in a
  // refresh. OSC's stall counter then clears CLK's flops, and CLK starts again later.
  int clock_stops[3][2], oscillator_stops[3][2], oscillator_starts[2];

  task automatic stop_clock_after(input int falls, input bit level);
    to_normal();
    if (draw(0, 1)) reach(draw(0, 4), 2 * ATEST_PERIOD + 40);
    while (CLK !== level) @(CLK);
    #(draw(1_000, 400_000));
    CKSEL = 1'b1;
    repeat (falls) @(negedge CLK);
    if (level && falls > 0) @(posedge CLK);
    #1 clk_running = 1'b0;
    action = $sformatf("CKSEL high, CLK stopped %s after %0d falling edges", level ? "high" : "low",
                       falls);
    await_switch(osc_start + 12.0 * osc_period(), 0.0, action);
    if (dut.osc_on === 1'b1) clock_stops[falls][level]++;
    wait_cycles(draw(40, 80));
    clk_running = 1'b1;
    wait_cycles(draw(1, 4));
    into_half();
    select(1'b0, "after CLK stopped");
  endtask

  // The same with OSC stopping after CKSEL falls, which the CLK stall counter clears
  task automatic stop_oscillator_after(input int falls, input bit level);
    use_source(1'b1);
    to_normal();
    if (draw(0, 1)) reach(draw(0, 4), 2 * ATEST_PERIOD + 40);
    while (OSC !== level) @(OSC);
    #(draw(1_000, 300_000));
    CKSEL = 1'b0;

    // OSC stops by itself once its flops are empty, after two falling edges at most.
    repeat (falls) wait (OSC === 1'b1 || OSCEN !== 1'b1) @(negedge OSC or negedge OSCEN);
    if (level && falls > 0) wait (OSC === 1'b1 || OSCEN !== 1'b1);
    #1 osc_frozen = 1'b1;
    action = $sformatf("CKSEL low, OSC stopped %s after %0d falling edges", level ? "high" : "low",
                       falls);
    await_switch(24.0 * HALF, 0.0, action);
    if (dut.clk_on === 1'b1) oscillator_stops[falls][level]++;
    wait_cycles(draw(40, 80));
    osc_frozen = 1'b0;
  endtask

  // EN rises with CKSEL high and CLK stopped, and the sequence runs on OSC alone.
  task automatic start_on_oscillator(input bit level);
    int refreshes;
    @(posedge SEQCLK);
    into_half();
    EN = 1'b0;
    action = "EN low to start on OSC";
    CKSEL = 1'b1;
    while (CLK !== level) @(CLK);
    #1 clk_running = 1'b0;
    #(draw(1_000_000, 3_000_000));
    EN = 1'b1;
    action = $sformatf("EN high with CKSEL high and CLK stopped %s", level ? "high" : "low");
    refreshes = 0;
    fork
      repeat (2) begin
        @(posedge BG_EN);
        refreshes++;
      end
      #(osc_start + 80.0 * osc_period());
    join_any
    disable fork;
    check(refreshes == 2 && dut.osc_on === 1'b1,
          $sformatf("%s: %0d refreshes on OSC", action, refreshes));
    if (refreshes == 2) oscillator_starts[level]++;
    clk_running = 1'b1;
    wait_cycles(draw(1, 4));
    into_half();
    select(1'b0, "after a start on OSC");
  endtask

  // EN, CKSEL, RI and TM changing in each half of cycles 0 to 4 of a refresh on each source
  int refresh_changes[2][5][4];

  task automatic change_in_refresh(input bit oscillator, input int cycle, input int kind);
    use_source(oscillator);
    to_normal();
    reach(cycle, 2 * ATEST_PERIOD + 40);
    if (draw(0, 1)) @(negedge SEQCLK);
    into_half();
    refresh_changes[oscillator][cycle][kind]++;
    case (kind)
      0: drop_enable();
      1: begin
        CKSEL = !CKSEL;
        action = $sformatf("CKSEL to %b in cycle %0d", CKSEL, cycle);
        await_switch((CKSEL ? to_oscillator_gap() : to_clock_gap()) + 2.0 * HALF,
                     CKSEL ? to_oscillator_gap() : to_clock_gap(), action);
      end
      2: begin
        RI = RI + 2'(draw(1, 3));
        action = $sformatf("RI to %b in cycle %0d", RI, cycle);
      end
      default: set_tm(2'(draw(1, 3)));
    endcase
    wait_cycles(draw(6, 40));
  endtask

  // Length of each interval in SEQCLK cycles, with RI moved in the middle of the measured hold
  int interval_counts[2][4];

  task automatic count_interval(input bit oscillator, input bit [1:0] interval);
    int refresh_edge, open_edge, close_edge, next_edge;
    use_source(oscillator);
    to_normal();
    RI = interval;
    action = $sformatf("RI to %b", interval);
    wait_cycles(5);
    @(posedge BG_EN);
    #1 refresh_edge = edges;
    @(negedge S2);
    #1 open_edge = edges;
    wait_cycles(draw(5, 25));
    into_half();
    RI = interval + 2'(draw(1, 3));
    action = $sformatf("RI to %b within a hold of interval %b", RI, interval);
    @(posedge BG_EN);
    #1 next_edge = edges;
    @(posedge S2);
    #1 close_edge = edges;
    check(close_edge - open_edge == (33 << interval) - 1,
          $sformatf("S2 open for %0d cycles at RI %b", close_edge - open_edge, interval));
    check(next_edge - refresh_edge == 33 << interval,
          $sformatf("refresh every %0d cycles at RI %b", next_edge - refresh_edge, interval));
    if (close_edge - open_edge == (33 << interval) - 1 && next_edge - refresh_edge == 33 << interval)
      interval_counts[oscillator][interval]++;
    RI = interval;
  endtask

  // TM=01 and TM=10 entered and left in each interval. A TM=10 hold keeps S2 open for 256
  // cycles, and leaving it at cycle 100 starts a refresh at the rising edge after TM=00 is
  // taken, the fifth after the change, and SEL1 opens at the falling edge that follows.
  int interval_modes[2][4][2];

  task automatic modes_in_interval(input bit oscillator, input bit [1:0] interval);
    int open_edge, close_edge, left_edge;
    use_source(oscillator);
    to_normal();
    RI = interval;
    action = $sformatf("RI to %b", interval);
    for (int count = 0; count < 600 && !(model.interval == interval && model.cycle > 3); count++)
      wait_cycles(1);
    reach(draw(5, (33 << interval) - 2), 33 << interval);
    into_half();
    set_tm(2'b01);
    for (int count = 0; count < 60 && !(model.word == 2'b01 && model.cycle == 2); count++)
      wait_cycles(1);
    wait_cycles(draw(2, 8));
    into_half();
    set_tm(2'b00);
    for (int count = 0; count < 60 && !(model.cycle == 4); count++) wait_cycles(1);
    check(model.cycle == 4 && model.word == 2'b00 && SEL2 === 1'b0,
          $sformatf("leaving TM 01 at RI %b continues with the hold", interval));
    if (model.cycle == 4) interval_modes[oscillator][interval][0]++;

    reach(draw(5, 31), 33 << interval);
    into_half();
    set_tm(2'b10);
    for (int count = 0; count < 600 && !(model.guarding && model.cycle > 3); count++)
      wait_cycles(1);
    @(negedge S2);
    #1 open_edge = edges;
    @(posedge S2);
    #1 close_edge = edges;
    check(close_edge - open_edge == 256,
          $sformatf("TM 10 at RI %b: S2 open for %0d cycles", interval, close_edge - open_edge));
    reach(100, ATEST_PERIOD);
    into_half();
    set_tm(2'b00);
    left_edge = edges;
    @(negedge SEL1);
    check(edges - left_edge == 5 && model.cycle == 0,
          $sformatf("leaving TM 10 at cycle 100 with RI %b: SEL1 opens after %0d rising edges",
                    interval, edges - left_edge));
    if (edges - left_edge == 5 && close_edge - open_edge == 256)
      interval_modes[oscillator][interval][1]++;
    wait_cycles(draw(5, 20));
  endtask

  // CKSEL changes at any phase, now and then turning back within 5 ms
  task automatic random_switch;
    wait_cycles(draw(0, 12));
    if (draw(0, 1)) @(negedge SEQCLK);
    into_half();
    CKSEL = !CKSEL;
    action = $sformatf("CKSEL to %b", CKSEL);
    if (draw(0, 2) == 0) begin
      #(draw(1_000, 5_000_000));
      CKSEL = !CKSEL;
      action = $sformatf("CKSEL back to %b", CKSEL);
    end
    await_switch(to_oscillator_gap() + to_clock_gap() + 4.0 * HALF, 0.0, action);
  endtask

  // The new pins at every phase of both clocks
  task automatic run_switch_cases;
    for (int setting = 0; setting < OSC_SETTINGS; setting++) switch_sweep(setting);
    back_to_clock();
    use_oscillator(seed % OSC_SETTINGS);

    for (int falls = 0; falls < 3; falls++)
      for (int level = 0; level < 2; level++) begin
        stop_clock_after(falls, 1'(level));
        stop_oscillator_after(falls, 1'(level));
      end
    start_on_oscillator(1'b0);
    start_on_oscillator(1'b1);

    for (int oscillator = 0; oscillator < 2; oscillator++)
      for (int cycle = 0; cycle < 5; cycle++)
        for (int kind = 0; kind < 4; kind++) change_in_refresh(1'(oscillator), cycle, kind);

    for (int oscillator = 0; oscillator < 2; oscillator++)
      for (int interval = 0; interval < 4; interval++) begin
        count_interval(1'(oscillator), 2'(interval));
        modes_in_interval(1'(oscillator), 2'(interval));
      end
    RI = 2'b00;
    back_to_clock();
  endtask

  task automatic random_episode;
    case (draw(0, 11))
      0: from_normal(2'(draw(1, 3)), draw(0, 32), -1);
      1: from_normal(2'b11, draw(0, 32), draw(0, 3));
      2: pulse(2'(draw(1, 3)), draw(1, 3), draw(0, 32));
      3: from_atest(2'(draw(0, 3)), draw(0, 1) ? draw(0, 8) : draw(0, 256));
      4: from_trim(2'(draw(0, 3)));
      5: drop_at(draw(0, 32));
      10: random_switch();
      11: begin
        wait_cycles(draw(0, 40));
        into_half();
        RI = 2'(draw(0, 3));
        action = $sformatf("RI to %b", RI);
      end
      default: random_change();
    endcase
  endtask

  // One seed: every kind of change aimed at every cycle of the period, then random episodes
  task automatic run_seed(input int cycles);
    int start;

    random_state = seed;
    @(posedge CLK);
    into_half();
    EN = 1'b0;
    TM = 2'b00;
    RI = 2'b00;
    CKSEL = 1'b0;
    #1 use_oscillator(1);
    change_trim();
    action = $sformatf("seed %0d start", seed);
    clock_cycles(draw(1, 3));
    enable();

    for (int target = 0; target < NORMAL_PERIOD; target++) begin
      from_normal(2'b01, target, -1);
      from_normal(2'b10, target, -1);
      from_normal(2'b11, target, -1);
      from_normal(2'b11, target, target % 3);
      pulse(2'b01, 1, target);
      pulse(2'b01, 2, target);
      from_atest(2'b00, target);
      from_atest(2'b01, target);
      drop_at(target);
      if (draw(0, 1)) change_trim();
    end
    from_atest(2'b00, draw(NORMAL_PERIOD, ATEST_PERIOD - 1));
    from_atest(2'b01, draw(NORMAL_PERIOD, ATEST_PERIOD - 1));
    for (int word = 0; word < 4; word++) from_trim(2'(word));

    // EN falling in START, in the TM=01 state and in a TM=10 hold
    to_normal();
    @(negedge SEQCLK);
    into_half();
    drop_enable();
    wait_cycles(draw(1, 3));
    into_half();
    drop_enable();
    to_trim();
    into_half();
    drop_enable();
    to_atest_hold();
    wait_cycles(draw(30, 200));
    into_half();
    drop_enable();

    run_switch_cases();

    start = edges;
    while (edges - start < cycles) random_episode();
  endtask

  int bins_made = 0, bins_hit = 0;

  task automatic covered(input bit hit, input string what);
    checks++;
    bins_made++;
    bins_hit += hit;
    if (!hit) begin
      failures++;
      if (shown < shown_max) begin
        shown++;
        $display("FAIL coverage: %s never happened", what);
      end
    end
  endtask

  function automatic string atest_cycle_name(input int cycle);
    if (cycle >= NORMAL_PERIOD) return "cycle 33 or later";
    return $sformatf("cycle %0d", cycle);
  endfunction

  task automatic check_coverage;
    for (int cycle = 0; cycle < NORMAL_PERIOD; cycle++) begin
      for (int word = 1; word < 4; word++)
        covered(taken[0][word][cycle][0] > 0,
                $sformatf("TM %b taken in cycle %0d of a TM 00 period", 2'(word), cycle));
      covered(drops[cycle] > 0, $sformatf("EN falling in cycle %0d", cycle));
    end
    for (int cycle = 0; cycle <= NORMAL_PERIOD; cycle++)
      for (int word = 0; word < 2; word++)
        covered(taken[2][word][cycle][1] > 0,
                $sformatf("TM %b taken in %s of a TM 10 period with GUARD on ATEST", 2'(word),
                          atest_cycle_name(cycle)));
    for (int word = 0; word < 4; word++)
      if (word != 1)
        covered(taken[1][word][2][0] > 0, $sformatf("TM %b taken in the TM 01 state", 2'(word)));
    covered(pulses[1] > 0, "a TM 01 pulse over one rising edge");
    covered(pulses[2] > 0, "a TM 01 pulse over two rising edges");
    for (int first = 0; first < 2; first++)
      for (int skew = 0; skew < 3; skew++)
        covered(skews[first][skew] > 0,
                $sformatf("TM 00 to 11 with bit %0d first and %0d edges apart", first, skew));
    covered(drops[33] > 0, "EN falling in START");
    covered(drops[34] > 0, "EN falling in the TM 01 state");
    covered(drops[35] > 0, "EN falling in a TM 10 hold");
    for (int bit_index = 0; bit_index < 6; bit_index++)
      for (int level = 0; level < 2; level++)
        covered(trim_moves[bit_index][level] > 0,
                $sformatf("TRIM[%0d] moving to %0d with EN high", bit_index, level));

    for (int setting = 0; setting < OSC_SETTINGS; setting++)
      for (int oscillator = 0; oscillator < 2; oscillator++)
        covered(switches[oscillator][setting] >= 128,
                $sformatf("every phase of a switch to %s with OSC at %s",
                          oscillator ? "OSC" : "CLK", osc_names[setting]));
    for (int falls = 0; falls < 3; falls++)
      for (int level = 0; level < 2; level++) begin
        covered(clock_stops[falls][level] > 0,
                $sformatf("CLK stopping %s after %0d falling edges", level ? "high" : "low",
                          falls));
        covered(oscillator_stops[falls][level] > 0,
                $sformatf("OSC stopping %s after %0d falling edges", level ? "high" : "low",
                          falls));
      end
    for (int level = 0; level < 2; level++)
      covered(oscillator_starts[level] > 0,
              $sformatf("a start on OSC with CLK stopped %s", level ? "high" : "low"));
    for (int oscillator = 0; oscillator < 2; oscillator++) begin
      for (int cycle = 0; cycle < 5; cycle++)
        for (int kind = 0; kind < 4; kind++)
          covered(refresh_changes[oscillator][cycle][kind] > 0,
                  $sformatf("%s changing in cycle %0d on %s",
                            kind == 0 ? "EN" : kind == 1 ? "CKSEL" : kind == 2 ? "RI" : "TM",
                            cycle, oscillator ? "OSC" : "CLK"));
      for (int interval = 0; interval < 4; interval++) begin
        covered(interval_counts[oscillator][interval] > 0,
                $sformatf("the length of interval %0d on %s", interval,
                          oscillator ? "OSC" : "CLK"));
        for (int word = 0; word < 2; word++)
          covered(interval_modes[oscillator][interval][word] > 0,
                  $sformatf("TM %s entered and left in interval %0d on %s",
                            word ? "10" : "01", interval, oscillator ? "OSC" : "CLK"));
      end
    end
  endtask

  initial begin
    int seeds, cycles;
    realtime limit;
    if (!$value$plusargs("seeds=%d", seeds)) seeds = 4;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 20_000;
    void'($value$plusargs("shown=%d", shown_max));
    void'($value$plusargs("trace_from=%f", trace_from));
    void'($value$plusargs("trace_to=%f", trace_to));
    // SEQCLK may stop, so the watchdog counts time, at the slowest OSC
    limit = seeds * (cycles + 200_000) * 1.4e6;

    // power-up: EN comes out of X low
    #1 EN = 1'b0;

    fork
      for (seed = 1; seed <= seeds; seed++) run_seed(cycles);
      begin
        #(limit);
        check(1'b0, $sformatf("stimulus: still running after %0.0f ms", limit / 1.0e6));
      end
    join_any
    disable fork;

    check_coverage();
    $display("seeds 1 to %0d, %0d random cycles after the sweep of each, %0d cycles in all",
             seeds, cycles, edges);
    $display("switches to OSC: %0d, SEQCLK gap %0.2f to %0.2f ms", switches[1][0] + switches[1][1] + switches[1][2],
             gap_shortest[1] / 1.0e6, gap_longest[1] / 1.0e6);
    $display("switches to CLK: %0d, SEQCLK gap %0.2f to %0.2f ms", switches[0][0] + switches[0][1] + switches[0][2],
             gap_shortest[0] / 1.0e6, gap_longest[0] / 1.0e6);
    $display("shortest SEQCLK phases: high %0.1f us, low %0.1f us", seq_high_min / 1.0e3,
             seq_low_min / 1.0e3);
    $display("coverage: %0d of %0d bins hit", bins_hit, bins_made);
    $display("bench: %0d failed of %0d checks", failures, checks);
    if (failures != 0) $fatal(1, "checks failed");
    $finish;
  end

endmodule
