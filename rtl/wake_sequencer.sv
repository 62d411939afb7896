// Wake-up sequencer
`timescale 1ns / 1ps

module wake_sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic       en_fast,
    input  logic [5:0] wake_count,
    output logic       bias_en,
    output logic       hold,
    output logic       ready,
    output logic       chop
);

  localparam logic [5:0] MinimumWait = 6'd8;

  logic [1:0] enable_sync;
  logic       released;
  logic       ready_state;
  logic       chop_state;
  logic [5:0] count;
  logic [5:0] last_count;

  // Synchronise en to clk
  // Every register clears while en_fast is low. en_fast rises with en and falls with en_slow,
  // at least 0.35 us after en, so with the clock running the hold is always taken on a clock
  // edge first, and without a clock the clear takes it.
  always_ff @(posedge clk or negedge en_fast) begin
    if (!en_fast) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], en};
  end

  // Hold for at least eight cycles
  assign last_count = ((wake_count < MinimumWait) ? MinimumWait : wake_count) - 6'd1;

  // Count the wait, then the settling time and the chopper period
  // The counter restarts at the release, so ready follows four cycles later and chop toggles
  // every eight cycles from then on. The clocked clear on the first edge with en low keeps the
  // hold at the same point of the clock cycle, whatever the phase at which en falls.
  always_ff @(posedge clk or negedge en_fast) begin
    if (!en_fast) begin
      count       <= '0;
      released    <= 1'b0;
      ready_state <= 1'b0;
      chop_state  <= 1'b0;
    end else if (en && enable_sync[1]) begin
      if (!released) begin
        if (count == last_count) begin
          released <= 1'b1;
          count    <= '0;
        end else begin
          count <= count + 6'd1;
        end
      end else begin
        count <= count + 6'd1;
        if (count == 6'd3) ready_state <= 1'b1;
        if (count[2:0] == 3'd7) chop_state <= ~chop_state;
      end
    end else begin
      count       <= '0;
      released    <= 1'b0;
      ready_state <= 1'b0;
      chop_state  <= 1'b0;
    end
  end

  // Decode the outputs
  // The biases stay on after en falls until the hold is taken, and the clock gate follows
  // bias_en. ready falls with en at once.
  assign bias_en = en | released;
  assign hold    = ~released;
  assign ready   = en & released & ready_state;
  assign chop    = released & chop_state;

endmodule
