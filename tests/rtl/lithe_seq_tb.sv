// Self-checking testbench of lithe_seq
`timescale 1us / 1ns

module lithe_seq_tb;

  localparam real HALF = 500.0;
  localparam real PERIOD = 1000.0;

  logic       CLK = 1'b0;
  logic       EN = 1'b0;
  logic [1:0] TM = 2'b00;
  logic [5:0] TRIM = 6'd32;
  logic       CKSEL = 1'b0;
  logic [1:0] RI = 2'b00;
  logic       OSC = 1'b0;

  logic BG_EN, BG_ENB, S1, S1B, S2, S2B, G, GB, SEL1, SEL1B, SEL2, SEL2B, EN_OUT, EN_OUTB;
  logic [5:0] TRIM_OUT, TRIM_OUTB;
  logic OSCEN, OSCENB;

  lithe_seq dut (.*);

  always #(HALF) CLK = !CLK;

  // Bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f us: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real value, input real expected);
    return value > expected - 1.0 && value < expected + 1.0;
  endfunction

  // Edge log of the switch lines
  localparam int BGEN_I = 0, S1_I = 1, S2_I = 2, G_I = 3, SEL1_I = 4, SEL2_I = 5;
  logic [5:0] lines, lines_before;
  real        rise_time[6], fall_time[6];
  int         rise_count[6];

  assign lines = {SEL2, SEL1, G, S2, S1, BG_EN};

  initial begin
    lines_before = 6'b0;
    foreach (rise_time[i]) begin
      rise_time[i]  = -1.0e9;
      fall_time[i]  = -1.0e9;
      rise_count[i] = 0;
    end
  end

  always @(lines) begin
    for (int i = 0; i < 6; i++) begin
      if (lines[i] === 1'b1 && lines_before[i] !== 1'b1) begin
        rise_time[i] = $realtime;
        rise_count[i]++;
      end
      if (lines[i] === 1'b0 && lines_before[i] !== 1'b0) fall_time[i] = $realtime;
    end
    lines_before = lines;
  end

  // Switch order rules, checked on every edge while EN is high
  int  s1_g_together = 0, s1_g_same_edge = 0, s2_early = 0;
  int  sel_together = 0, sel_same_edge = 0, sel1_unprecharged = 0;
  int  complement_errors = 0;
  real s1_change = -1.0e9, g_change = -1.0e9, sel1_change = -1.0e9, sel2_change = -1.0e9;
  bit  sel2_since_s2_open = 1'b0;

  always @(S1) begin
    if (EN && $realtime == g_change) s1_g_same_edge++;
    s1_change = $realtime;
  end

  always @(G) begin
    if (EN && $realtime == s1_change) s1_g_same_edge++;
    g_change = $realtime;
  end

  always @(S1 or G) #0.001 if (EN && S1 && G) s1_g_together++;

  always @(posedge S2)
    if (EN && !(S1 && $realtime - s1_change >= HALF - 1.0)) s2_early++;

  always @(SEL1) begin
    if (EN && $realtime == sel2_change) sel_same_edge++;
    sel1_change = $realtime;
  end

  always @(SEL2) begin
    if (EN && $realtime == sel1_change) sel_same_edge++;
    sel2_change = $realtime;
  end

  always @(SEL1 or SEL2) #0.001 if (SEL1 && SEL2) sel_together++;

  always @(posedge SEL2) sel2_since_s2_open = 1'b1;
  always @(negedge S2) sel2_since_s2_open = 1'b0;
  always @(posedge SEL1) if (EN && !sel2_since_s2_open) sel1_unprecharged++;

  always @(BG_EN or BG_ENB or S1 or S1B or S2 or S2B or G or GB or SEL1 or SEL1B or SEL2 or SEL2B
           or EN_OUT or EN_OUTB or TRIM_OUT or TRIM_OUTB)
    #0.001 if ({BG_EN, S1, S2, G, SEL1, SEL2, EN_OUT, TRIM_OUT}
               !== ~{BG_ENB, S1B, S2B, GB, SEL1B, SEL2B, EN_OUTB, TRIM_OUTB}) complement_errors++;

  // Accepted TM words
  int  mode_changes = 0;
  real tm_change = 0.0;
  always @(TM) tm_change = $realtime;
  always @(dut.mode) mode_changes++;

  // Helpers
  task automatic wait_cycle(input int number);
    for (int edges = 0; edges < 300; edges++) begin
      @(posedge CLK);
      #1;
      if (!dut.starting && dut.cycle == number) return;
    end
    check(1'b0, $sformatf("cycle %0d never reached", number));
  endtask

  // Sets TM so that the word is taken on the rising edge that enters the given cycle.
  task automatic set_tm_taken_at(input logic [1:0] word, input int taken_cycle);
    int change_cycle;
    change_cycle = taken_cycle - 4;
    if (change_cycle < 0) change_cycle += 33;
    wait_cycle(change_cycle);
    #249;
    TM = word;
    wait_cycle(taken_cycle);
    check(dut.mode == word, $sformatf("TM=%b taken on entry to cycle %0d", word, taken_cycle));
  endtask

  task automatic check_idle_state(input string where);
    check(S1 === 1'b0 && S2 === 1'b0 && G === 1'b1 && BG_EN === 1'b0,
          {where, ": hold state (S1, S2 open, G closed, core off)"});
  endtask

  task automatic check_trim_state(input string where);
    check(S1 === 1'b1 && S2 === 1'b1 && G === 1'b0 && BG_EN === 1'b1 && SEL2 === 1'b1
          && SEL1 === 1'b0, {where, ": trim state (core on, S1, S2, SEL2 closed, G open)"});
  endtask

  // Normal refresh timed from G opening at cycle 1
  task automatic check_normal_refresh(input string where);
    real start;
    @(negedge G);
    start = $realtime;
    #(3.5 * PERIOD);
    check(near(rise_time[BGEN_I], start - PERIOD), {where, ": core on at cycle 0"});
    check(near(rise_time[S1_I], start + HALF) && near(fall_time[S1_I], start + 2.5 * PERIOD),
          {where, ": S1 closed from cycle 1 falling to cycle 3 falling"});
    check(near(rise_time[S2_I], start + PERIOD) && near(fall_time[S2_I], start + 2.0 * PERIOD),
          {where, ": S2 closed for cycle 2"});
    check(near(rise_time[G_I], start + 3.0 * PERIOD) && near(fall_time[BGEN_I], start + 3.0 * PERIOD),
          {where, ": G closed and core off at cycle 4"});
    check(SEL1 === 1'b0 && SEL2 === 1'b0, {where, ": SEL1 and SEL2 open"});
  endtask

  task automatic check_period(input string where);
    real first;
    @(posedge BG_EN);
    first = $realtime;
    @(posedge BG_EN);
    check(near($realtime - first, 33.0 * PERIOD), {where, ": refresh period 33 cycles"});
  endtask

  // TM=10 refresh with precharge, timed from G opening at cycle 1
  task automatic check_atest_refresh(input string where);
    real start;
    @(negedge G);
    start = $realtime;
    #(3.5 * PERIOD);
    check(near(rise_time[SEL2_I], start) && near(fall_time[SEL2_I], start + PERIOD),
          {where, ": SEL2 closed for cycle 1"});
    check(near(rise_time[SEL1_I], start + 1.5 * PERIOD), {where, ": SEL1 closed at cycle 2 falling"});
    check(near(rise_time[S2_I], start + PERIOD) && near(fall_time[S2_I], start + 2.0 * PERIOD),
          {where, ": S2 closed for cycle 2"});
  endtask

  task automatic check_rules;
    check(s1_g_together == 0, "S1 and G never closed together");
    check(s1_g_same_edge == 0, "S1 and G never switched on the same edge");
    check(s2_early == 0, "S2 closes only after S1 has been closed half a cycle");
    check(sel_together == 0 && sel_same_edge == 0, "SEL1 and SEL2 break before make");
    check(sel1_unprecharged == 0, "SEL1 closes only after a precharge in the same refresh");
    check(complement_errors == 0, "every line has its exact complement");
  endtask

  // Watchdog
  initial begin
    #(2500.0 * PERIOD);
    check(1'b0, "watchdog");
    check_rules();
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1);
  end

  initial begin
    real en_rise, hold_start;
    int  count;

    // EN low resets into START
    #(2.3 * PERIOD);
    check({BG_EN, S1, S2, G, SEL1, SEL2} === 6'b011000, "reset: START state, no unknowns");
    check({BG_ENB, S1B, S2B, GB, SEL1B, SEL2B, EN_OUTB} === 7'b1001111, "reset: complements");
    check(TRIM_OUT === 6'd32 && TRIM_OUTB === 6'd31, "reset: TRIM passes through");

    // Release and first hold
    EN = 1'b1;
    en_rise = $realtime;
    #0.01;
    check(BG_EN === 1'b1 && EN_OUT === 1'b1, "EN rising starts the core at once");
    @(negedge S2);
    check($realtime - en_rise > 5.5 * PERIOD && $realtime - en_rise <= 6.5 * PERIOD,
          "first S2 opening 5.5 to 6.5 ms after EN");
    hold_start = $realtime;
    #(1.5 * PERIOD);
    check(near(fall_time[S1_I], hold_start + HALF), "first hold: S1 opens half a cycle after S2");
    check(near(rise_time[G_I], hold_start + PERIOD) && near(fall_time[BGEN_I], hold_start + PERIOD),
          "first hold: G closed and core off a cycle after S2 opens");
    check_idle_state("first hold");

    // Normal refresh
    check_normal_refresh("normal");
    check_period("normal");

    // TM=01 in mid-hold and out again
    set_tm_taken_at(2'b01, 14);
    @(posedge CLK);
    #1;
    check(BG_EN === 1'b1 && dut.cycle == 0, "TM=01 starts a refresh at once");
    wait_cycle(2);
    count = rise_count[S2_I];
    #(20.0 * PERIOD);
    check_trim_state("TM=01");
    check(rise_count[S2_I] == count, "TM=01 stays in cycle 2");
    TM = 2'b00;
    @(negedge S2);
    hold_start = $realtime;
    #1;
    check(near(fall_time[SEL2_I], hold_start), "leaving TM=01: SEL2 opens with S2 at cycle 3");
    #(1.5 * PERIOD);
    check(near(fall_time[S1_I], hold_start + HALF) && near(rise_time[G_I], hold_start + PERIOD),
          "leaving TM=01: continues from cycle 3");
    @(posedge BG_EN);
    check(near($realtime - hold_start, 30.0 * PERIOD), "leaving TM=01: next refresh 30 cycles on");

    // TM=10 entered mid-hold
    set_tm_taken_at(2'b10, 14);
    @(posedge CLK);
    #1;
    check(BG_EN === 1'b1 && dut.cycle == 0, "TM=10 mid-hold starts a refresh at once");
    check_atest_refresh("TM=10 mid-hold");
    @(negedge S2);
    hold_start = $realtime;
    count = rise_count[SEL2_I];
    @(posedge S2);
    check(near($realtime - hold_start, 256.0 * PERIOD), "TM=10: S2 open for 256 cycles");
    #(2.0 * PERIOD);
    check(SEL1 === 1'b1 && rise_count[SEL2_I] == count, "TM=10: SEL1 stays closed, no second precharge");

    // Leaving TM=10 opens SEL1 at the next refresh
    wait_cycle(100);
    #249;
    TM = 2'b00;
    @(posedge BG_EN);
    check(near($realtime - tm_change, 4.75 * PERIOD), "leaving TM=10 late in the hold refreshes at once");
    #(0.75 * PERIOD);
    check(near(fall_time[SEL1_I], $realtime - 0.25 * PERIOD), "leaving TM=10: SEL1 opens at cycle 0 falling");
    check_period("after TM=10");

    // TM=10 taken during cycles 0, 1 and 2 of a normal refresh
    for (int taken = 0; taken < 3; taken++) begin
      set_tm_taken_at(2'b10, taken);
      count = rise_count[SEL2_I];
      @(negedge S2);
      hold_start = $realtime;
      #1;
      check(rise_count[SEL2_I] == count && SEL1 === 1'b0,
            $sformatf("TM=10 in cycle %0d: running refresh ends with SEL1 and SEL2 open", taken));
      check_atest_refresh($sformatf("TM=10 in cycle %0d", taken));
      check(near(rise_time[SEL2_I], hold_start + 2.0 * PERIOD),
            $sformatf("TM=10 in cycle %0d: precharge refresh follows at once", taken));
      TM = 2'b00;
      @(negedge SEL1);
      check_period($sformatf("after TM=10 in cycle %0d", taken));
    end

    // TM=01 taken at each early cycle of a refresh
    for (int taken = 0; taken < 5; taken++) begin
      set_tm_taken_at(2'b01, taken);
      #(8.0 * PERIOD);
      check_trim_state($sformatf("TM=01 in cycle %0d", taken));
      TM = 2'b00;
      @(negedge S2);
      check_period($sformatf("after TM=01 in cycle %0d", taken));
    end

    // TM=01 straight to TM=10, then TM=10 straight to TM=01
    set_tm_taken_at(2'b01, 10);
    #(6.0 * PERIOD);
    check_trim_state("TM=01 before TM=10");
    TM = 2'b10;
    check_atest_refresh("TM=10 from TM=01");
    wait_cycle(40);
    TM = 2'b01;
    #(10.0 * PERIOD);
    check_trim_state("TM=01 from TM=10");
    TM = 2'b00;
    @(negedge S2);
    check_period("after TM=01 from TM=10");

    // TM=11 with bits that resolve a cycle apart
    wait_cycle(10);
    #249;
    TM = 2'b01;
    #(PERIOD);
    TM = 2'b11;
    count = rise_count[SEL2_I] + rise_count[SEL1_I];
    check_period("TM=11");
    check_normal_refresh("TM=11");
    check(rise_count[SEL2_I] + rise_count[SEL1_I] == count && dut.mode == 2'b11,
          "TM=11 taken and behaves as TM=00");
    TM = 2'b00;

    // One-cycle TM=01 glitch, then a two-cycle one
    wait_cycle(10);
    #249;
    count = mode_changes;
    TM = 2'b01;
    #(PERIOD);
    TM = 2'b00;
    @(posedge BG_EN);
    check(near($realtime - tm_change, 21.75 * PERIOD) && mode_changes == count,
          "one-cycle TM=01 is ignored");
    wait_cycle(10);
    #249;
    TM = 2'b01;
    #(2.0 * PERIOD);
    TM = 2'b00;
    @(posedge BG_EN);
    check(near($realtime - tm_change, 2.75 * PERIOD), "two-cycle TM=01 starts a refresh");
    @(negedge S2);
    check_period("after two-cycle TM=01");

    // EN falling mid-refresh, then rising again at another phase
    wait_cycle(1);
    #600;
    EN = 1'b0;
    #0.01;
    check({BG_EN, S1, S2, G, SEL1, SEL2} === 6'b011000 && EN_OUT === 1'b0, "EN low mid-refresh resets at once");
    #(3.0 * PERIOD);
    EN = 1'b1;
    en_rise = $realtime;
    @(negedge S2);
    check($realtime - en_rise > 5.5 * PERIOD && $realtime - en_rise <= 6.5 * PERIOD,
          "second EN: first S2 opening 5.5 to 6.5 ms after EN");
    check_normal_refresh("second EN");

    check_rules();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
