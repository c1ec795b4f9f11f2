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

  always #(HALF) CLK = !CLK;

  // Sequencer
  wire BG_EN, BG_ENB, S1, S1B, S2, S2B, G, GB, SEL1, SEL1B, SEL2, SEL2B, EN_OUT, EN_OUTB;
  wire [5:0] TRIM_OUT, TRIM_OUTB;

  lithe_seq dut (.*);

  // Reference model
  wire model_bg_en, model_s1, model_s2, model_g, model_sel1, model_sel2, model_en;
  wire [5:0] model_trim;

  lithe_seq_model model (
      .CLK     (CLK),
      .EN      (EN),
      .TM      (TM),
      .TRIM    (TRIM),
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

  task automatic fail(input string what);
    failures++;
    if (shown < shown_max) begin
      shown++;
      $display("FAIL seed %0d at %0.3f ms, %s, word %b, TM %b, after %s: %s", seed,
               $realtime / 1.0e6, state_text(), model.word, TM, action, what);
    end
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  task automatic compare(input string when);
    for (int i = 0; i < 26; i++) begin
      checks++;
      if (got[i] !== (i % 2 ? !expected[i/2] : expected[i/2]))
        fail($sformatf("%s: %s is %b, model %b", when, line_name(i), got[i],
                       i % 2 ? !expected[i/2] : expected[i/2]));
    end
  endtask

  // Every half cycle, midway between the edges. Stimulus moves on whole ns, so the half ns
  // keeps every comparison clear of an input change.
  always @(CLK) begin
    #(HALF / 2 + 0.5);
    compare("half cycle");
    checks += 2;
    if (S1 === 1'b1 && G === 1'b1) fail("S1 and G closed together");
    if (SEL1 === 1'b1 && SEL2 === 1'b1) fail("SEL1 and SEL2 closed together");
  end

  // Optional trace of a window, in ms
  realtime trace_from = -1.0, trace_to = -1.0;

  always @(CLK) begin
    #(HALF / 2 + 0.5);
    if ($realtime >= trace_from * 1.0e6 && $realtime <= trace_to * 1.0e6)
      $display("%9.3f ms CLK %b EN %b TM %b word %b %-26s lines %b model %b",
               $realtime / 1.0e6, CLK, EN, TM, model.word, state_text(),
               {BG_EN, S1, S2, G, SEL1, SEL2}, expected[0:5]);
  end

  // EN and TRIM act without CLK
  always @(EN or TRIM) begin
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

  // Break before make by half a cycle while EN is high. EN low closes S1 and S2 and opens G
  // at once by design, so those moves are left to the model comparison.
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
      check(G === 1'b0 && s1_closing - g_moved >= HALF - 1.0,
            "S1 closes only after G has been open for half a cycle");
  end

  always @(posedge G) begin
    g_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(S1 === 1'b0 && g_closing - s1_moved >= HALF - 1.0,
            "G closes only after S1 has been open for half a cycle");
  end

  always @(posedge S2) begin
    s2_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(S1 === 1'b1 && s2_closing - s1_moved >= HALF - 1.0,
            "S2 closes only after S1 has been closed for half a cycle");
  end

  always @(posedge SEL1) begin
    sel1_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(SEL2 === 1'b0 && sel1_closing - sel2_moved >= HALF - 1.0,
            "SEL1 closes only after SEL2 has been open for half a cycle");
  end

  always @(posedge SEL2) begin
    sel2_closing = $realtime;
    #0.001;
    if (EN === 1'b1)
      check(SEL1 === 1'b0 && sel2_closing - sel1_moved >= HALF - 1.0,
            "SEL2 closes only after SEL1 has been open for half a cycle");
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

  always @(posedge CLK) edges++;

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

  // Waits a random time into the half cycle just begun, clear of both edges and of the
  // comparison at its middle.
  task automatic into_half;
    int offset;
    offset = draw(0, 1) ? draw(5_000, 240_000) : draw(260_000, 495_000);
    #(offset);
  endtask

  // Waits for the rising edge into the given cycle of a running sequence.
  task automatic reach(input int wanted, input int limit);
    for (int count = 0; count < limit; count++) begin
      @(posedge CLK);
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
      @(negedge CLK);
      into_half();
    end else if (half == 0) begin
      #(draw(5_000, 240_000));
    end else begin
      into_half();
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge CLK);
  endtask

  task automatic wait_until_running;
    for (int count = 0; count < 12; count++) begin
      @(posedge CLK);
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
      @(posedge CLK);
      into_half();
      set_tm(2'b00);
    end
    for (int count = 0; count < 2 * ATEST_PERIOD + 40; count++) begin
      @(posedge CLK);
      #1;
      if (model.word == 2'b00 && !model.guarding && !model.starting && model.cycle > 3) return;
    end
    check(1'b0, "stimulus: TM 00 refreshes not reached");
  endtask

  // TM=10 hold with GUARD on ATEST
  task automatic to_atest_hold;
    enable();
    if (TM != 2'b10) begin
      @(posedge CLK);
      into_half();
      set_tm(2'b10);
    end
    for (int count = 0; count < 2 * ATEST_PERIOD + 40; count++) begin
      @(posedge CLK);
      #1;
      if (model.word == 2'b10 && model.guarding && model.cycle > 3) return;
    end
    check(1'b0, "stimulus: TM 10 hold not reached");
  endtask

  // Parked in the TM=01 state
  task automatic to_trim;
    enable();
    if (TM != 2'b01) begin
      @(posedge CLK);
      into_half();
      set_tm(2'b01);
    end
    for (int count = 0; count < 60; count++) begin
      @(posedge CLK);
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
        @(negedge CLK);
        #(draw(5_000, 240_000));
      end else begin
        repeat (skew) @(posedge CLK);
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
    repeat (span) @(posedge CLK);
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
    if (draw(0, 1)) @(negedge CLK);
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
        wait_cycles(draw(1, 4));
        if (draw(0, 1)) @(negedge CLK);
        into_half();
      end
    endcase
    EN = 1'b1;
    action = "EN high again";
  endtask

  task automatic drop_at(input int target);
    to_normal();
    reach(target, NORMAL_PERIOD + 4);
    if (draw(0, 1)) @(negedge CLK);
    into_half();
    drop_enable();
    wait_until_running();
    wait_cycles(draw(0, 6));
  endtask

  // Any word at any time, from whatever state the sequence is in
  task automatic random_change;
    int flipped;
    wait_cycles(draw(0, 3) == 0 ? draw(20, 300) : draw(0, 12));
    if (draw(0, 1)) @(negedge CLK);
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

  task automatic random_episode;
    case (draw(0, 9))
      0: from_normal(2'(draw(1, 3)), draw(0, 32), -1);
      1: from_normal(2'b11, draw(0, 32), draw(0, 3));
      2: pulse(2'(draw(1, 3)), draw(1, 3), draw(0, 32));
      3: from_atest(2'(draw(0, 3)), draw(0, 1) ? draw(0, 8) : draw(0, 256));
      4: from_trim(2'(draw(0, 3)));
      5: drop_at(draw(0, 32));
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
    change_trim();
    action = $sformatf("seed %0d start", seed);
    wait_cycles(draw(1, 3));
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
    @(negedge CLK);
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
  endtask

  initial begin
    int seeds, cycles, limit;
    if (!$value$plusargs("seeds=%d", seeds)) seeds = 4;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 20_000;
    void'($value$plusargs("shown=%d", shown_max));
    void'($value$plusargs("trace_from=%f", trace_from));
    void'($value$plusargs("trace_to=%f", trace_to));
    limit = seeds * (cycles + 100_000);

    // power-up: EN comes out of X low
    #1 EN = 1'b0;

    fork
      for (seed = 1; seed <= seeds; seed++) run_seed(cycles);
      begin
        wait (edges > limit);
        check(1'b0, $sformatf("stimulus: still running after %0d cycles", limit));
      end
    join_any
    disable fork;

    check_coverage();
    $display("seeds 1 to %0d, %0d random cycles after the sweep of each, %0d cycles in all",
             seeds, cycles, edges);
    $display("coverage: %0d of %0d bins hit", bins_hit, bins_made);
    $display("bench: %0d failed of %0d checks", failures, checks);
    if (failures != 0) $fatal(1, "checks failed");
    $finish;
  end

endmodule
