`timescale 1ns / 1fs

// Real-number model of the oscillator core: the V-to-I converter's leg currents,
// the two ramps with their comparators, and the SR latch. Ramp 1 charges while
// the latch output is low and ramp 2 while it is high. Each half period is the
// time for the leg current to take the effective capacitance from the ramp's
// start voltage to VREF plus the comparator's offset, followed by the comparator,
// latch and reset delay, which falls with the ramp slope. Power-down or a low
// BIAS_READY holds both ramps in reset with the output low.
module wake_osc_model (
  input  logic pd,
  input  logic bias_ready,

  // V-to-I converter at the selected code
  input  real  vref,
  input  real  vos_ota,
  input  real  a_loop,
  input  real  r_trim,
  input  real  m1,
  input  real  m2,

  // ramps and comparators
  input  real  v_start,
  input  real  vos1,
  input  real  vos2,

  // Effective capacitance against x = ln(I / 1 uA), and delay against
  // y = ln(slope / 1 V/us), each a quadratic fitted on the core's block runs
  input  real  c_eff1_0, c_eff1_1, c_eff1_2,
  input  real  c_eff2_0, c_eff2_1, c_eff2_2,
  input  real  t_d1_0, t_d1_1, t_d1_2,
  input  real  t_d2_0, t_d2_1, t_d2_2,

  output logic clk_out,
  output real  half_period1,
  output real  half_period2
);

  real current1, current2;
  real c1, c2;
  real slope1, slope2;
  logic running;

  function automatic real quadratic(input real a0, input real a1, input real a2, input real x);
    return a0 + x * (a1 + x * a2);
  endfunction

  // Half periods in seconds
  always @* begin
    current1 = m1 * (vref + vos_ota) * (1.0 - 1.0 / a_loop) / r_trim;
    current2 = m2 * (vref + vos_ota) * (1.0 - 1.0 / a_loop) / r_trim;

    c1 = quadratic(c_eff1_0, c_eff1_1, c_eff1_2, $ln(current1 / 1.0e-6));
    c2 = quadratic(c_eff2_0, c_eff2_1, c_eff2_2, $ln(current2 / 1.0e-6));
    slope1 = current1 / c1;
    slope2 = current2 / c2;

    half_period1 = c1 * (vref + vos1 - v_start) / current1
                 + quadratic(t_d1_0, t_d1_1, t_d1_2, $ln(slope1 / 1.0e6));
    half_period2 = c2 * (vref + vos2 - v_start) / current2
                 + quadratic(t_d2_0, t_d2_1, t_d2_2, $ln(slope2 / 1.0e6));
  end

  // Latch and ramps
  assign running = bias_ready && !pd;

  // The half periods are not numbers until the parameters are loaded, and
  // zero delays would hang the simulation at time 0
  always begin : oscillate
    clk_out = 1'b0;
    wait (running === 1'b1 && half_period1 > 0.0 && half_period2 > 0.0);
    forever begin
      #(half_period1 * 1.0e9) clk_out = 1'b1;
      #(half_period2 * 1.0e9) clk_out = 1'b0;
    end
  end

  always @(negedge running) disable oscillate;

endmodule

// The model on the parameters of one block-run file, at one temperature
module wake_osc_from_file #(
  parameter PATH = "",
  parameter real TEMP_C = 27.0
) (
  input  logic       pd,
  input  logic       bias_ready,
  input  logic [4:0] trim,
  output logic       clk_out
);

  real vref, vos_ota, a_loop, r_trim, m1, m2, v_start;
  real c_eff1_0, c_eff1_1, c_eff1_2, c_eff2_0, c_eff2_1, c_eff2_2;
  real t_d1_0, t_d1_1, t_d1_2, t_d2_0, t_d2_1, t_d2_2;
  real half_period1, half_period2;
  real temp_c;
  real zero;

  initial begin
    temp_c = TEMP_C;
    zero = 0.0;
  end

  osc_parameters #(.PATH(PATH)) results (
    .temp_c, .code(trim),
    .vref, .vos_ota, .a_loop, .r_trim, .m1, .m2, .v_start,
    .c_eff1_0, .c_eff1_1, .c_eff1_2, .c_eff2_0, .c_eff2_1, .c_eff2_2,
    .t_d1_0, .t_d1_1, .t_d1_2, .t_d2_0, .t_d2_1, .t_d2_2
  );

  wake_osc_model model (
    .pd, .bias_ready,
    .vref, .vos_ota, .a_loop, .r_trim, .m1, .m2,
    .v_start, .vos1(zero), .vos2(zero),
    .c_eff1_0, .c_eff1_1, .c_eff1_2, .c_eff2_0, .c_eff2_1, .c_eff2_2,
    .t_d1_0, .t_d1_1, .t_d1_2, .t_d2_0, .t_d2_1, .t_d2_2,
    .clk_out, .half_period1, .half_period2
  );

endmodule
