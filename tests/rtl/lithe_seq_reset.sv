// Reset test of lithe_seq: no line may be unknown or floating after power-up or after EN falls
`timescale 1ns / 1ps

// One sequencer with its own CLK, which runs from power-up (STOP_LEVEL < 0) or stays at
// STOP_LEVEL whenever the case stops it. With ON_OSCILLATOR set, CKSEL is high from power-up
// and CLK stays low.
module lithe_seq_reset_case #(
    parameter int STOP_LEVEL = -1,
    parameter bit ON_OSCILLATOR = 1'b0
);

  localparam realtime HALF = 500_000.0;
  localparam realtime OSC_HALF = 450_000.25;
  localparam int SHOWN_MAX = 20;

  logic       CLK, EN, CKSEL;
  logic [1:0] TM, RI;
  logic [5:0] TRIM;
  logic       OSC = 1'b0;
  bit         running = 1'b0;

  wire BG_EN, BG_ENB, S1, S1B, S2, S2B, G, GB, SEL1, SEL1B, SEL2, SEL2B, EN_OUT, EN_OUTB;
  wire [5:0] TRIM_OUT, TRIM_OUTB;
  wire OSCEN, OSCENB;

  lithe_seq dut (.*);

  wire [0:27] lines = {BG_EN, BG_ENB, S1, S1B, S2, S2B, G, GB, SEL1, SEL1B, SEL2, SEL2B,
                       EN_OUT, EN_OUTB, TRIM_OUT[0], TRIM_OUTB[0], TRIM_OUT[1], TRIM_OUTB[1],
                       TRIM_OUT[2], TRIM_OUTB[2], TRIM_OUT[3], TRIM_OUTB[3], TRIM_OUT[4],
                       TRIM_OUTB[4], TRIM_OUT[5], TRIM_OUTB[5], OSCEN, OSCENB};

  always #(HALF) if (running) CLK = !CLK;

  // The oscillator runs while OSCEN is high and is held low otherwise.
  always #(OSC_HALF) OSC = OSCEN === 1'b1 ? !OSC : 1'b0;

  // Counting
  int    samples = 0;
  int    unknowns = 0;
  int    shown = 0;
  bit    sampling = 1'b0;
  bit    done = 1'b0;
  string step = "power-up";

  function automatic string clock_text;
    if (ON_OSCILLATOR) return CKSEL ? "on OSC, CLK stopped" : "CKSEL low, CLK stopped";
    if (STOP_LEVEL < 0) return "CLK running";
    return $sformatf("CLK %s at %0d", running ? "running, stops" : "stopped", STOP_LEVEL);
  endfunction

  task automatic sample;
    samples++;
    for (int i = 0; i < 28; i++)
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1) begin
        unknowns++;
        if (shown < SHOWN_MAX) begin
          shown++;
          $display("UNKNOWN at %0.4f ms, %s, %s: line %0d is %b", $realtime / 1.0e6,
                   clock_text(), step, i, lines[i]);
        end
      end
  endtask

  // Every quarter cycle on a time base of its own, since CLK may be stopped, and just after
  // every EN edge. The half ns keeps samples off the whole-ns input changes.
  initial begin
    #(HALF / 4 + 0.5);
    forever begin
      if (sampling) sample();
      #(HALF / 2);
    end
  end

  always @(EN) begin
    #1;
    if (sampling) sample();
  end

  // Stimulus helpers
  task automatic edges(input int count);
    repeat (count) @(posedge CLK);
  endtask

  task automatic osc_edges(input int count);
    repeat (count) @(posedge OSC);
  endtask

  task automatic later(input int microseconds);
    #(microseconds * 1_000);
  endtask

  task automatic stop_clock;
    while (CLK !== 1'(STOP_LEVEL)) @(CLK);
    running = 1'b0;
  endtask

  task automatic start_clock;
    running = 1'b1;
  endtask

  task automatic enable_fall(input string where);
    step = {"EN falling ", where};
    EN = 1'b0;
  endtask

  task automatic enable_rise(input string where);
    step = {"EN rising ", where};
    EN = 1'b1;
  endtask

  // Power-up is modelled as the inputs leaving X a microsecond in. An EN that is low from
  // time zero gives the asynchronous resets no edge in simulation, though silicon resets on
  // the level.

  // CLK running throughout: power-up, then EN falling at each rising and falling half of
  // START and of a whole period, and in the TM=01 and TM=10 states
  task automatic clock_running;
    later(1);
    CLK = 1'b0;
    EN = 1'b0;
    TM = 2'b00;
    TRIM = 6'd32;
    CKSEL = 1'b0;
    RI = 2'b00;
    sampling = 1'b1;
    start_clock();
    edges(5);
    later(300);
    enable_rise("after power-up");

    for (int count = 1; count <= 40; count++)
      for (int half = 0; half < 2; half++) begin
        edges(count);
        if (half) @(negedge CLK);
        later(200);
        enable_fall($sformatf("%0d rising edges after EN, %s half", count, half ? "low" : "high"));
        TRIM = ~TRIM;
        edges(1 + half);
        later(350);
        enable_rise("again");
      end

    TM = 2'b01;
    edges(12);
    later(100);
    enable_fall("in the TM 01 state");
    edges(2);
    later(100);
    enable_rise("with TM 01");
    edges(12);
    TM = 2'b10;
    edges(60);
    later(400);
    enable_fall("in a TM 10 hold");
    TM = 2'b00;
    edges(3);
    later(100);
    enable_rise("after the TM 10 hold");
    edges(40);

    // EN falling in the middle of a switch to OSC and back, and on OSC
    for (int count = 0; count < 6; count++) begin
      CKSEL = 1'b1;
      RI = 2'(count);
      later(300 + 500 * count);
      enable_fall($sformatf("%0d us into a switch to OSC", 300 + 500 * count));
      later(1_700);
      enable_rise("during CKSEL high");
      edges(12);
      CKSEL = 1'b0;
      later(300 + 500 * count);
      enable_fall($sformatf("%0d us into a switch to CLK", 300 + 500 * count));
      edges(2);
      later(250);
      enable_rise("after CKSEL low");
      edges(10);
    end
  endtask

  // On OSC with CLK stopped low: power-up with CKSEL high, EN falling at each half of START and
  // of a whole period, in the TM=01 and TM=10 states, and in a switch to the stopped CLK
  task automatic oscillator_running;
    later(1);
    CLK = 1'b0;
    EN = 1'b0;
    TM = 2'b00;
    TRIM = 6'd45;
    CKSEL = 1'b1;
    RI = 2'b01;
    sampling = 1'b1;
    later(300);
    enable_rise("on OSC after power-up");

    for (int count = 1; count <= 40; count++)
      for (int half = 0; half < 2; half++) begin
        osc_edges(count + 2);
        if (half) @(negedge OSC);
        later(150);
        enable_fall($sformatf("%0d rising edges of OSC after EN, %s half", count + 2,
                              half ? "low" : "high"));
        TRIM = ~TRIM;
        later(1_200 + 300 * half);
        enable_rise("again on OSC");
      end

    TM = 2'b01;
    osc_edges(14);
    later(100);
    enable_fall("in the TM 01 state on OSC");
    later(1_500);
    enable_rise("with TM 01 on OSC");
    osc_edges(14);
    TM = 2'b10;
    osc_edges(60);
    later(400);
    enable_fall("in a TM 10 hold on OSC");
    TM = 2'b00;
    later(2_000);
    enable_rise("after the TM 10 hold on OSC");
    osc_edges(20);

    // CLK stays stopped, so OSC's stall counter must not leave anything unknown.
    CKSEL = 1'b0;
    later(20_000);
    enable_fall("with CKSEL low and CLK stopped");
    later(2_000);
    enable_rise("with CKSEL low and CLK stopped");
    later(5_000);
    CKSEL = 1'b1;
    osc_edges(30);
  endtask

  // CLK stopped: power-up and EN both ways with no CLK edge, then EN falling with CLK stopped
  // in START, in a refresh, in the hold, in the TM=01 state and in a TM=10 hold
  task automatic clock_stopped;
    later(1);
    CLK = 1'(STOP_LEVEL);
    EN = 1'b0;
    TM = 2'b00;
    TRIM = 6'd21;
    CKSEL = 1'b0;
    RI = 2'b11;
    sampling = 1'b1;
    later(5_000);
    enable_rise("with CLK stopped since power-up");
    later(5_000);
    enable_fall("with CLK stopped since power-up");
    later(3_000);
    enable_rise("before CLK starts");
    later(2_000);
    start_clock();

    stop_after(3, "in START");
    stop_after(36, "in cycle 1 of a refresh");
    stop_after(38, "in cycle 3 of a refresh");
    stop_after(20, "in the hold");

    TM = 2'b01;
    stop_after(12, "in the TM 01 state");
    TM = 2'b10;
    stop_after(60, "in a TM 10 hold");
    TM = 2'b00;
    edges(40);
  endtask

  // Runs CLK for a number of rising edges after EN rose, stops it, drops EN, waits, raises
  // EN with CLK still stopped, then drops it once more and restarts CLK with EN low.
  task automatic stop_after(input int count, input string where);
    edges(count);
    later(100);
    stop_clock();
    later(3_000);
    enable_fall({"with CLK stopped ", where});
    TRIM = ~TRIM;
    later(3_000);
    enable_rise({"with CLK stopped ", where});
    later(2_000);
    enable_fall("again with CLK stopped");
    later(2_000);
    start_clock();
    edges(2);
    later(300);
    enable_rise("with CLK running again");
  endtask

  initial begin
    if (ON_OSCILLATOR) oscillator_running();
    else if (STOP_LEVEL < 0) clock_running();
    else clock_stopped();
    done = 1'b1;
  end

endmodule

module lithe_seq_reset;

  lithe_seq_reset_case #(.STOP_LEVEL(-1)) clock_running ();
  lithe_seq_reset_case #(.STOP_LEVEL(0)) clock_low ();
  lithe_seq_reset_case #(.STOP_LEVEL(1)) clock_high ();
  lithe_seq_reset_case #(.STOP_LEVEL(0), .ON_OSCILLATOR(1'b1)) oscillator ();

  initial begin
    int samples, unknowns;
    wait (clock_running.done && clock_low.done && clock_high.done && oscillator.done);
    samples = clock_running.samples + clock_low.samples + clock_high.samples + oscillator.samples;
    unknowns = clock_running.unknowns + clock_low.unknowns + clock_high.unknowns
               + oscillator.unknowns;
    $display("CLK running: %0d samples, CLK stopped low: %0d, CLK stopped high: %0d, on OSC: %0d",
             clock_running.samples, clock_low.samples, clock_high.samples, oscillator.samples);
    $display("reset: %0d unknown lines in %0d samples of 28", unknowns, samples);
    if (unknowns != 0) $fatal(1, "unknown or floating lines after reset");
    $finish;
  end

endmodule
