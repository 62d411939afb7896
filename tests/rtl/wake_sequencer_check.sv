// Sequencer self-checking bench
`timescale 1ns / 1ps

module wake_sequencer_check;

  localparam real ClockPeriod = 250.0;
  // Shortest en_slow delay over the corners, the least margin for the clocked hold
  localparam real SlowDelay = 350.0;

  logic       clock_source;
  logic       clock_running;
  logic       clk;
  logic       en;
  logic       en_slow;
  logic       en_fast;
  logic [5:0] wake_count;
  logic       bias_en;
  logic       hold;
  logic       ready;
  logic       chop;
  integer     edges;
  integer     failures;
  integer     checks;

  wake_sequencer dut (
      .clk(clk),
      .en(en),
      .en_fast(en_fast),
      .wake_count(wake_count),
      .bias_en(bias_en),
      .hold(hold),
      .ready(ready),
      .chop(chop)
  );

  // Clock, gated by bias_en as in the top level
  initial clock_source = 1'b0;
  always #(ClockPeriod / 2) clock_source = ~clock_source;
  assign clk = clock_source & clock_running & bias_en;

  // en_slow follows en after the RC delay, and en_fast is en or en_slow
  always @(en) en_slow <= #(SlowDelay) en;
  assign en_fast = en | en_slow;

  // Count the sequencer's clock edges
  always @(posedge clk) edges++;

  // Compare one value
  task automatic expect_value(input string what, input integer actual, input integer wanted);
    checks++;
    if (actual !== wanted) begin
      failures++;
      $display("%8.0f ns  FAIL %s: got %0d, expected %0d", $realtime, what, actual, wanted);
    end
  endtask

  // Compare the four outputs
  task automatic expect_outputs(input string what, input logic [3:0] wanted);
    checks++;
    if ({bias_en, hold, ready, chop} !== wanted) begin
      failures++;
      $display("%8.0f ns  FAIL %s: bias_en hold ready chop %b%b%b%b, expected %b", $realtime, what,
               bias_en, hold, ready, chop, wanted);
    end
  endtask

  // Wait for an output level, at most a number of clock periods
  localparam int Hold = 0;
  localparam int Ready = 1;
  localparam int Chop = 2;

  task automatic wait_for(input int which, input logic level, input integer periods,
                          output logic seen);
    logic value;
    seen = 1'b0;
    for (int step = 0; step < periods * ClockPeriod && !seen; step++) begin
      value = which == Hold ? hold : which == Ready ? ready : chop;
      if (value === level) seen = 1'b1;
      else #1;
    end
  endtask

  // Enable, and check the hold release, ready and chop
  task automatic wake(input integer count, input real phase);
    integer wait_cycles;
    integer chop_edges[3];
    logic   seen;
    wait_cycles = count < 8 ? 8 : count;
    $display("%8.0f ns  enable at wake_count %0d", $realtime, count);

    wake_count = count[5:0];
    @(posedge clock_source);
    #(phase * ClockPeriod);
    edges = 0;
    en = 1'b1;
    #1 expect_outputs("bias_en at enable", 4'b1100);

    // Hold released after the synchroniser and the wait
    wait_for(Hold, 1'b0, wait_cycles + 4, seen);
    expect_value("hold released", seen, 1);
    expect_value("clock edges to the release", edges, wait_cycles + 2);

    // ready four cycles after the release
    wait_for(Ready, 1'b1, 6, seen);
    expect_value("ready risen", seen, 1);
    expect_value("clock edges to ready", edges, wait_cycles + 6);

    // chop every eight cycles from the release
    for (int toggle = 0; toggle < 3; toggle++) begin
      wait_for(Chop, ~chop, 10, seen);
      expect_value("chop toggled", seen, 1);
      chop_edges[toggle] = edges;
    end
    expect_value("clock edges to the first chop toggle", chop_edges[0], wait_cycles + 10);
    expect_value("cycles between chop toggles", chop_edges[1] - chop_edges[0], 8);
    expect_value("cycles between chop toggles", chop_edges[2] - chop_edges[1], 8);
    expect_outputs("running after three chop toggles", 4'b1011);
  endtask

  // Power down with the clock running
  task automatic sleep_clocked(input real phase);
    integer hold_edge;
    logic   seen;
    $display("%8.0f ns  power-down with the clock running", $realtime);
    @(posedge clock_source);
    #(phase * ClockPeriod);
    edges = 0;
    en = 1'b0;
    #1 expect_value("ready falling with en", ready, 0);
    expect_value("bias_en held until the hold", bias_en, 1);
    wait_for(Hold, 1'b1, 3, seen);
    expect_value("hold taken", seen, 1);
    expect_value("clock edges to the hold", edges, 1);
    expect_value("hold on a clock edge", clock_source, 1);
    #1 expect_outputs("power-down after the hold", 4'b0100);
    #(SlowDelay + ClockPeriod) expect_outputs("power-down after en_slow", 4'b0100);
  endtask

  // Power down with the clock stopped 50 ns after en falls
  task automatic sleep_stopped(input real phase);
    $display("%8.0f ns  power-down with the clock stopped", $realtime);
    @(posedge clock_source);
    #(phase * ClockPeriod);
    en = 1'b0;
    #1 expect_value("ready falling with en", ready, 0);
    #49 clock_running = 1'b0;
    #(SlowDelay - 100.0) expect_value("bias_en until en_slow", bias_en, 1);
    #100 expect_outputs("power-down after en_slow", 4'b0100);
    #(4 * ClockPeriod) clock_running = 1'b1;
    #(4 * ClockPeriod) expect_outputs("power-down with the clock back", 4'b0100);
  endtask

  initial begin
    failures = 0;
    checks = 0;
    edges = 0;

    // Power on with en low
    clock_running = 1'bx;
    en = 1'bx;
    en_slow = 1'bx;
    wake_count = 6'bx;
    #1;
    clock_running = 1'b1;
    en = 1'b0;
    en_slow = 1'b0;
    wake_count = 6'd8;
    #100 expect_outputs("power-on with en low", 4'b0100);
    #(4 * ClockPeriod) expect_outputs("power-on with the clock running", 4'b0100);

    // Wake counts below, at and above the minimum, from several enable phases
    wake(0, 0.1);
    sleep_clocked(0.3);
    wake(8, 0.6);
    sleep_clocked(0.9);
    wake(9, 0.45);
    sleep_stopped(0.2);
    wake(20, 0.8);
    sleep_clocked(0.05);
    wake(63, 0.3);
    sleep_stopped(0.7);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
