// Sequencer reset test
`timescale 1ns / 1ps

module wake_sequencer_reset;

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
  integer     x_outputs;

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

  // Count unknown outputs
  task automatic check(input string step);
    integer unknown;
    unknown = 0;
    if ($isunknown(bias_en)) unknown++;
    if ($isunknown(hold)) unknown++;
    if ($isunknown(ready)) unknown++;
    if ($isunknown(chop)) unknown++;
    x_outputs += unknown;
    $display("%8.0f ns  %-44s bias_en %b hold %b ready %b chop %b%s", $realtime, step, bias_en,
             hold, ready, chop, unknown > 0 ? "  UNKNOWN" : "");
  endtask

  // Enable until ready has risen, then power down
  task automatic wake_and_sleep(input logic stop_clock);
    en = 1'b1;
    clock_running = 1'b1;
    #(20 * ClockPeriod);
    check("enabled for 20 cycles");
    @(posedge clock_source);
    #(ClockPeriod / 3) en = 1'b0;
    if (stop_clock) begin
      #50 clock_running = 1'b0;
    end
    #10 check("just after en falls");
    #(ClockPeriod) check("one period after en falls");
    #(SlowDelay) check("after en_slow falls");
    #(10 * ClockPeriod) check("ten periods later");
  endtask

  initial begin
    x_outputs = 0;

    // Power on with en low and no clock
    // Every register starts unknown. The inputs, en_slow among them, settle 1 ns after power-on.
    clock_running = 1'bx;
    en = 1'bx;
    en_slow = 1'bx;
    wake_count = 6'bx;
    #1;
    clock_running = 1'b0;
    en = 1'b0;
    en_slow = 1'b0;
    wake_count = 6'd8;
    #100 check("power-on with en low");
    #(SlowDelay) check("power-on, one en_slow delay later");

    // Power down with the clock running
    wake_and_sleep(1'b0);

    // Power down with the clock stopped 50 ns after en falls
    wake_and_sleep(1'b1);

    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
