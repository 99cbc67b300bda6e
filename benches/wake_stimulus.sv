`timescale 1ns / 1ps

// Wake benches: the sequencer RTL with a stimulus beside it. Icarus runs one
// simulation per ngspice process, so the stimulus shares the sequencer's
// d_cosim instance. It drives PD and the VREF source from the macro's own
// CLK_OUT and BIAS_READY and the sequencer's CLK_VALID, so that each event
// lands at the same point of the wake-up at every corner.

// PD pulse while running, then loss of VREF
module wake_run_bench #(
    parameter real PULSE_NS = 20.0
) (
    input  logic clk,
    input  logic bias_ready,
    input  logic pd,
    output logic clk_valid,
    output logic pd_n,
    output logic vref_on
);

  wake_sequencer sequencer (.clk, .bias_ready, .pd, .clk_valid);

  initial begin
    pd_n    = 1'b0;
    vref_on = 1'b1;
    #200 pd_n = 1'b1;

    // after the six periods that first_period reads
    @(posedge clk_valid);
    repeat (7) @(posedge clk);
    pd_n = 1'b0;
    #(PULSE_NS) pd_n = 1'b1;

    @(posedge clk_valid);
    repeat (2) @(posedge clk);
    vref_on = 1'b0;
  end

endmodule

// PD pulse in the middle of a wake-up, while the sequencer counts
module wake_mid_bench #(
    parameter real PULSE_NS = 20.0
) (
    input  logic clk,
    input  logic bias_ready,
    input  logic pd,
    output logic clk_valid,
    output logic pd_n
);

  wake_sequencer sequencer (.clk, .bias_ready, .pd, .clk_valid);

  initial begin
    pd_n = 1'b0;
    #200 pd_n = 1'b1;

    // two edges fill the synchroniser, the third is counted
    @(posedge bias_ready);
    repeat (3) @(posedge clk);
    pd_n = 1'b0;
    #(PULSE_NS) pd_n = 1'b1;
  end

endmodule

// Longer PD pulse while running, long enough for the loop to lose its current
module wake_pulse_bench #(
    parameter real PULSE_NS = 120.0
) (
    input  logic clk,
    input  logic bias_ready,
    input  logic pd,
    output logic clk_valid,
    output logic pd_n
);

  wake_sequencer sequencer (.clk, .bias_ready, .pd, .clk_valid);

  initial begin
    pd_n = 1'b0;
    #200 pd_n = 1'b1;

    @(posedge clk_valid);
    repeat (2) @(posedge clk);
    pd_n = 1'b0;
    #(PULSE_NS) pd_n = 1'b1;
  end

endmodule
