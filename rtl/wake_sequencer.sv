`timescale 1ns / 1ps

// Wake-up sequencer of wake_osc, which raises clk_valid once the oscillator can
// be trusted after a wake-up. Every flop is cleared asynchronously while pd is
// high or bias_ready is low. After the clear is released, bias_ready passes two
// synchroniser flops on clk, and 8 further rising edges of clk are counted before
// clk_valid is set, which then stays high until the next clear.
module wake_sequencer (
    input  logic clk,
    input  logic bias_ready,
    input  logic pd,
    output logic clk_valid
);

  localparam int unsigned EDGES = 8;
  localparam int unsigned WIDTH = $clog2(EDGES);
  localparam logic [WIDTH-1:0] LAST = WIDTH'(EDGES - 1);

  logic             clear_n;
  logic [1:0]       ready_sync;
  logic [WIDTH-1:0] edges;

  assign clear_n = bias_ready & ~pd;

  // Bias-ready synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) ready_sync <= 2'b00;
    else          ready_sync <= {ready_sync[0], bias_ready};
  end

  // Edge counter and flag
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      edges     <= '0;
      clk_valid <= 1'b0;
    end else if (ready_sync[1] && !clk_valid) begin
      edges     <= edges + 1'b1;
      clk_valid <= (edges == LAST);
    end
  end

endmodule
