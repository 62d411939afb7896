// Wake-up sequencer
`timescale 1ns / 1ps

module wake_sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic [5:0] wake_count,
    output logic       bias_en,
    output logic       hold,
    output logic       ready,
    output logic       chop
);

  localparam logic [5:0] MinimumWait = 6'd8;

  logic [1:0] enable_sync;
  logic       released;
  logic [5:0] count;
  logic [5:0] last_count;

  // Enable the biases without waiting for the clock
  assign bias_en = en;

  // Synchronise en to clk
  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  // Hold for at least eight cycles
  assign last_count = ((wake_count < MinimumWait) ? MinimumWait : wake_count) - 6'd1;

  // Count the wait, then the settling time and the chopper period
  // The counter restarts at the release, so ready follows four cycles later and chop
  // toggles every eight cycles from then on.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count    <= '0;
      released <= 1'b0;
      ready    <= 1'b0;
      chop     <= 1'b0;
    end else if (enable_sync[1]) begin
      if (!released) begin
        if (count == last_count) begin
          released <= 1'b1;
          count    <= '0;
        end else begin
          count <= count + 6'd1;
        end
      end else begin
        count <= count + 6'd1;
        if (count == 6'd3) ready <= 1'b1;
        if (count[2:0] == 3'd7) chop <= ~chop;
      end
    end
  end

  // Drive the hold from the reset-low flag
  assign hold = ~released;

endmodule
