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
  logic       ready_state;
  logic       chop_state;
  logic [5:0] count;
  logic [5:0] last_count;

  // Synchronise en to clk
  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  // Hold for at least eight cycles
  assign last_count = ((wake_count < MinimumWait) ? MinimumWait : wake_count) - 6'd1;

  // Count the wait, then the settling time and the chopper period
  // The counter restarts at the release, so ready follows four cycles later and chop toggles
  // every eight cycles from then on. Every register clears on the first rising clock edge with
  // en low or the synchroniser not yet full, so the hold is always taken and released at the
  // same point of the clock cycle, whatever the phase at which en falls.
  always_ff @(posedge clk) begin
    if (en && enable_sync[1]) begin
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
  // bias_en. The if form resolves an unknown state after power-on to the power-down state
  // (hold high, the rest low), where a plain assign would pass the unknown on.
  always_comb begin
    if (en || released) bias_en = 1'b1;
    else bias_en = 1'b0;
    if (released) hold = 1'b0;
    else hold = 1'b1;
    if (released && ready_state) ready = 1'b1;
    else ready = 1'b0;
    if (released && chop_state) chop = 1'b1;
    else chop = 1'b0;
  end

endmodule
