`timescale 1ns / 1ps

// Self-checking bench of the wake-up sequencer around the oscillator model.
// The sequencer is clocked by the model's CLK_OUT, and a reference count of
// CLK_OUT edges since the clear was released says where CLK_VALID must be at
// every falling edge. A second sequencer on a free-running bench clock takes
// BIAS_READY at any phase of the clock, which the model never gives, because
// its clock always starts half a period after BIAS_READY.

// The parameter file's name is a macro, because Icarus cannot pass a
// parameter on to a string parameter.
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "model/tt.par"
`endif

module sequencer_tb;

  localparam int SYNC_EDGES = 2;
  localparam int COUNTED_EDGES = 8;
  localparam int VALID_EDGE = SYNC_EDGES + COUNTED_EDGES;
  localparam real BENCH_PERIOD_NS = 100.0;

  logic       pd;
  logic       bias_ready;
  logic [4:0] trim;
  logic       clk_out;
  logic       clk_valid;

  wake_osc_from_file #(`PARAMETER_FILE) oscillator (.pd, .bias_ready, .trim, .clk_out);
  wake_sequencer sequencer (.clk(clk_out), .bias_ready, .pd, .clk_valid);

  logic bench_clk = 1'b0;
  logic phase_pd = 1'b1;
  logic phase_ready = 1'b0;
  logic phase_valid;

  always #(BENCH_PERIOD_NS / 2) bench_clk = ~bench_clk;
  wake_sequencer phase_sequencer (
      .clk(bench_clk), .bias_ready(phase_ready), .pd(phase_pd), .clk_valid(phase_valid)
  );

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Reference: CLK_OUT rising edges since the clear was released
  int  edges = 0;
  bit  cleared = 0;
  int  unknown_after_clear = 0;

  always @(posedge clk_out or posedge pd or negedge bias_ready) begin
    if (pd !== 1'b0 || bias_ready !== 1'b1) edges = 0;
    else edges++;
  end

  always @(posedge pd or negedge bias_ready) cleared = 1;

  // Scoreboard at every falling edge, away from the rising edge that moves it
  always @(negedge clk_out) begin
    if (cleared) begin
      #0.5;
      check(clk_valid === (edges >= VALID_EDGE),
            $sformatf("CLK_VALID %b after %0d edges", clk_valid, edges));
    end
  end

  always @(posedge clk_valid) begin
    if (cleared) begin
      #0.1;
      check(edges == VALID_EDGE,
            $sformatf("CLK_VALID rose at edge %0d, not %0d", edges, VALID_EDGE));
    end
  end

  // Any unknown after the first clear
  always @(clk_valid) begin
    if (cleared && $isunknown(clk_valid)) begin
      unknown_after_clear++;
      $display("FAIL at %0.1f ns: CLK_VALID is %b after the clear", $realtime, clk_valid);
    end
  end

  always @(phase_valid) begin
    if ($isunknown(phase_valid)) begin
      unknown_after_clear++;
      $display("FAIL at %0.1f ns: phase sequencer's CLK_VALID is %b", $realtime, phase_valid);
    end
  end

  // Stimulus steps
  //
  // In the macro BIAS_READY falls a few ns after PD rises, and rises again
  // a few hundred ns after PD falls.
  task automatic power_down(input real hold_ns);
    pd = 1'b1;
    #1 check(clk_valid === 1'b0, "CLK_VALID low 1 ns after PD");
    #1 bias_ready = 1'b0;
    #(hold_ns - 2.0) check(clk_valid === 1'b0, "CLK_VALID low at the end of power-down");
  endtask

  task automatic wake(input real ready_ns);
    pd = 1'b0;
    #(ready_ns) bias_ready = 1'b1;
  endtask

  task automatic expect_valid(input string what);
    repeat (VALID_EDGE - 1) @(posedge clk_out);
    #1 check(clk_valid === 1'b0, $sformatf("%s: CLK_VALID low after %0d edges", what, VALID_EDGE - 1));
    @(posedge clk_out);
    #1 check(clk_valid === 1'b1, $sformatf("%s: CLK_VALID high at edge %0d", what, VALID_EDGE));
  endtask

  task automatic run_edges(input int count, input string what);
    repeat (count) @(posedge clk_out);
    #1 check(clk_valid === 1'b1, $sformatf("%s: CLK_VALID still high %0d edges later", what, count));
  endtask

  // PD pulse, with BIAS_READY either held or dropped as in the macro
  task automatic pd_pulse(input real width_ns, input bit drop_ready, input real ready_ns, input string what);
    pd = 1'b1;
    #1 check(clk_valid === 1'b0, $sformatf("%s: CLK_VALID low 1 ns into the PD pulse", what));
    if (drop_ready) bias_ready = 1'b0;
    #(width_ns - 1.0) check(clk_valid === 1'b0, $sformatf("%s: CLK_VALID low at the end of the PD pulse", what));
    pd = 1'b0;
    if (drop_ready) #(ready_ns) bias_ready = 1'b1;
  endtask

  // Cases on the model's clock
  task automatic model_cases;
    real ready_delays[3] = '{150.0, 1.0, 420.0};
    logic [4:0] codes[3] = '{5'd16, 5'd0, 5'd31};

    // Unknown start: the clock runs, but the flops have never been cleared.
    // The inputs start unknown for 1 ns, so that the model has read its file
    // before its clock may run.
    trim = 5'd16;
    pd = 1'bx;
    bias_ready = 1'bx;
    #1;
    pd = 1'b0;
    bias_ready = 1'b1;
    #400;
    check($isunknown(clk_valid), "CLK_VALID unknown before the first clear, as the reset test needs");
    power_down(500.0);
    wake(150.0);
    expect_valid("first wake-up after the unknown start");
    run_edges(20, "first wake-up");

    // PD release to BIAS_READY at several delays and codes
    foreach (codes[code_index]) begin
      foreach (ready_delays[delay_index]) begin
        power_down(300.0);
        trim = codes[code_index];
        wake(ready_delays[delay_index]);
        expect_valid($sformatf("code %0d, BIAS_READY %0.0f ns after PD", codes[code_index],
                               ready_delays[delay_index]));
      end
    end

    // 20 ns PD pulses while counting, with the clock high and low
    trim = 5'd16;
    power_down(300.0);
    wake(150.0);
    repeat (5) @(posedge clk_out);
    #10 pd_pulse(20.0, 1'b0, 0.0, "PD pulse while counting, clock high");
    expect_valid("after a PD pulse while counting, clock high");

    repeat (4) @(posedge clk_out);
    @(negedge clk_out);
    #10 pd_pulse(20.0, 1'b0, 0.0, "PD pulse while counting, clock low");
    expect_valid("after a PD pulse while counting, clock low");

    repeat (6) @(posedge clk_out);
    #3 pd_pulse(20.0, 1'b1, 230.0, "PD pulse while counting, BIAS_READY dropped");
    expect_valid("after a PD pulse while counting, BIAS_READY dropped");

    // 20 ns PD pulses after CLK_VALID
    run_edges(3, "before PD pulses when valid");
    #10 pd_pulse(20.0, 1'b0, 0.0, "PD pulse when valid, clock high");
    expect_valid("after a PD pulse when valid, clock high");

    @(negedge clk_out);
    #10 pd_pulse(20.0, 1'b0, 0.0, "PD pulse when valid, clock low");
    expect_valid("after a PD pulse when valid, clock low");

    run_edges(2, "before a PD pulse when valid");
    #3 pd_pulse(20.0, 1'b1, 230.0, "PD pulse when valid, BIAS_READY dropped");
    expect_valid("after a PD pulse when valid, BIAS_READY dropped");

    // BIAS_READY falling while running and while counting
    run_edges(4, "before BIAS_READY falls");
    #20 bias_ready = 1'b0;
    #1 check(clk_valid === 1'b0, "CLK_VALID low 1 ns after BIAS_READY falls");
    #300 check(clk_valid === 1'b0, "CLK_VALID low 300 ns after BIAS_READY falls");
    bias_ready = 1'b1;
    expect_valid("after BIAS_READY fell while running");

    power_down(300.0);
    wake(150.0);
    repeat (7) @(posedge clk_out);
    #20 bias_ready = 1'b0;
    #1 check(clk_valid === 1'b0, "CLK_VALID low after BIAS_READY falls while counting");
    #50 bias_ready = 1'b1;
    expect_valid("after BIAS_READY fell while counting");

    // Long run, then power-down
    run_edges(100, "long run");
    power_down(1000.0);
  endtask

  // BIAS_READY at any phase of a free-running clock
  task automatic phase_cases;
    real offsets[5] = '{1.0, 25.0, 50.0, 75.0, 99.0};

    foreach (offsets[offset_index]) begin
      phase_pd = 1'b1;
      #1 phase_ready = 1'b0;
      #300;
      check(phase_valid === 1'b0, "phase sequencer: CLK_VALID low in power-down");
      @(posedge bench_clk);
      phase_pd = 1'b0;
      #(offsets[offset_index]) phase_ready = 1'b1;
      repeat (VALID_EDGE - 1) @(posedge bench_clk);
      #1 check(phase_valid === 1'b0,
               $sformatf("phase sequencer, BIAS_READY %0.0f ns after an edge: low after %0d edges",
                         offsets[offset_index], VALID_EDGE - 1));
      @(posedge bench_clk);
      #1 check(phase_valid === 1'b1,
               $sformatf("phase sequencer, BIAS_READY %0.0f ns after an edge: high at edge %0d",
                         offsets[offset_index], VALID_EDGE));
      repeat (5) @(posedge bench_clk);
    end
  endtask

  // Every step waits for model edges, so a stopped clock ends the run here
  initial begin
    #200_000;
    check(1'b0, "bench did not finish within 200 us");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    fork
      model_cases();
      phase_cases();
    join
    check(cleared, "the model cases cleared the sequencer");
    check(unknown_after_clear == 0,
          $sformatf("CLK_VALID unknown %0d times after the clear", unknown_after_clear));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
