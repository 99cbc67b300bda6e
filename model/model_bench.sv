`timescale 1ns / 1fs

// Runs the oscillator model on one parameter file: the trim table at the trim
// temperature, the code nearest the target, that code across temperature, and
// a mismatch population at code 16. Results are printed one line each for
// scripts/model_run.tcl.
module model_bench;

  parameter PATH = "";
  parameter real TRIM_TEMP_C = 27.0;
  parameter real TARGET_MHZ = 10.0;
  parameter real SWEEP_FROM_C = -40.0;
  parameter real SWEEP_TO_C = 105.0;
  parameter real SWEEP_STEP_C = 5.0;
  parameter integer SAMPLES = 0;
  parameter integer SEED = 1;

  logic       pd = 1'b1;
  logic       bias_ready = 1'b0;
  logic [4:0] code = 5'd16;
  logic       clk_out;
  real        temp_c;

  real vref, vos_ota, a_loop, r_trim, m1, m2, v_start;
  real c_eff1_0, c_eff1_1, c_eff1_2, c_eff2_0, c_eff2_1, c_eff2_2;
  real t_d1_0, t_d1_1, t_d1_2, t_d2_0, t_d2_1, t_d2_2;
  real sigma_vos, sigma_vos_ota, sigma_m, sigma_c, sigma_r;
  logic mismatch_known;
  real half_period1, half_period2;

  // One mismatch draw, zero for the nominal runs
  real draw_vos1 = 0.0, draw_vos2 = 0.0, draw_vos_ota = 0.0;
  real draw_m1 = 0.0, draw_m2 = 0.0, draw_c1 = 0.0, draw_c2 = 0.0, draw_r = 0.0;

  real sample_vos_ota, sample_r_trim, sample_m1, sample_m2;
  real sample_c_eff1_0, sample_c_eff1_1, sample_c_eff1_2;
  real sample_c_eff2_0, sample_c_eff2_1, sample_c_eff2_2;

  osc_parameters #(.PATH(PATH)) results (
    .temp_c, .code,
    .vref, .vos_ota, .a_loop, .r_trim, .m1, .m2, .v_start,
    .c_eff1_0, .c_eff1_1, .c_eff1_2, .c_eff2_0, .c_eff2_1, .c_eff2_2,
    .t_d1_0, .t_d1_1, .t_d1_2, .t_d2_0, .t_d2_1, .t_d2_2,
    .sigma_vos, .sigma_vos_ota, .sigma_m, .sigma_c, .sigma_r, .mismatch_known
  );

  always @* begin
    sample_vos_ota  = vos_ota + draw_vos_ota;
    sample_r_trim   = r_trim * (1.0 + draw_r);
    sample_m1       = m1 * (1.0 + draw_m1);
    sample_m2       = m2 * (1.0 + draw_m2);
    sample_c_eff1_0 = c_eff1_0 * (1.0 + draw_c1);
    sample_c_eff1_1 = c_eff1_1 * (1.0 + draw_c1);
    sample_c_eff1_2 = c_eff1_2 * (1.0 + draw_c1);
    sample_c_eff2_0 = c_eff2_0 * (1.0 + draw_c2);
    sample_c_eff2_1 = c_eff2_1 * (1.0 + draw_c2);
    sample_c_eff2_2 = c_eff2_2 * (1.0 + draw_c2);
  end

  wake_osc_model model (
    .pd, .bias_ready,
    .vref, .vos_ota(sample_vos_ota), .a_loop, .r_trim(sample_r_trim), .m1(sample_m1), .m2(sample_m2),
    .v_start, .vos1(draw_vos1), .vos2(draw_vos2),
    .c_eff1_0(sample_c_eff1_0), .c_eff1_1(sample_c_eff1_1), .c_eff1_2(sample_c_eff1_2),
    .c_eff2_0(sample_c_eff2_0), .c_eff2_1(sample_c_eff2_1), .c_eff2_2(sample_c_eff2_2),
    .t_d1_0, .t_d1_1, .t_d1_2, .t_d2_0, .t_d2_1, .t_d2_2,
    .clk_out, .half_period1, .half_period2
  );

  // Frequency and duty cycle, two periods after a change has taken effect
  task automatic measure(output real freq_mhz, output real duty_pct);
    real rise, fall, next_rise;
    repeat (2) @(posedge clk_out);
    @(posedge clk_out) rise = $realtime;
    @(negedge clk_out) fall = $realtime;
    @(posedge clk_out) next_rise = $realtime;
    freq_mhz = 1.0e3 / (next_rise - rise);
    duty_pct = 100.0 * (fall - rise) / (next_rise - rise);
  endtask

  // Standard normal draw (Box-Muller)
  integer seed = SEED;
  function automatic real normal();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial begin
    real freq_mhz, duty_pct, best_error, trimmed_mhz, deviation, worst_deviation;
    real sum, sum_squares, mean, sigma, duty_low, duty_high;
    int  best_code;

    temp_c = TRIM_TEMP_C;
    #10 pd = 1'b0;
    #10 bias_ready = 1'b1;

    // Trim table and the nearest code
    best_code = -1;
    best_error = 0.0;
    for (int c = 0; c < 32; c++) begin
      code = c;
      measure(freq_mhz, duty_pct);
      $display("table %0d %.9f %.6f", c, freq_mhz, duty_pct);
      if (best_code < 0 || (freq_mhz > TARGET_MHZ ? freq_mhz - TARGET_MHZ : TARGET_MHZ - freq_mhz) < best_error) begin
        best_code = c;
        best_error = freq_mhz > TARGET_MHZ ? freq_mhz - TARGET_MHZ : TARGET_MHZ - freq_mhz;
      end
    end
    code = best_code;
    measure(trimmed_mhz, duty_pct);
    $display("pick %0d %.9f", best_code, trimmed_mhz);

    // Trimmed code across temperature
    worst_deviation = 0.0;
    for (real t = SWEEP_FROM_C; t <= SWEEP_TO_C + 1.0e-6; t += SWEEP_STEP_C) begin
      temp_c = t;
      measure(freq_mhz, duty_pct);
      deviation = 100.0 * (freq_mhz / trimmed_mhz - 1.0);
      $display("temperature %.1f %.9f %.6f", t, freq_mhz, deviation);
      if ((deviation < 0.0 ? -deviation : deviation) > worst_deviation)
        worst_deviation = deviation < 0.0 ? -deviation : deviation;
    end
    $display("temperature_deviation %.9f", worst_deviation);

    // Mismatch population at code 16 and the trim temperature
    if (SAMPLES > 0) begin
      if (!mismatch_known) $fatal(1, "model_bench: %s has no mismatch sigmas", PATH);
      temp_c = TRIM_TEMP_C;
      code = 5'd16;
      sum = 0.0;
      sum_squares = 0.0;
      duty_low = 100.0;
      duty_high = 0.0;
      for (int s = 0; s < SAMPLES; s++) begin
        draw_vos1    = sigma_vos * normal();
        draw_vos2    = sigma_vos * normal();
        draw_vos_ota = sigma_vos_ota * normal();
        draw_m1      = sigma_m * normal();
        draw_m2      = sigma_m * normal();
        draw_c1      = sigma_c * normal();
        draw_c2      = sigma_c * normal();
        draw_r       = sigma_r * normal();
        measure(freq_mhz, duty_pct);
        sum += freq_mhz;
        sum_squares += freq_mhz * freq_mhz;
        if (duty_pct < duty_low) duty_low = duty_pct;
        if (duty_pct > duty_high) duty_high = duty_pct;
      end
      mean = sum / SAMPLES;
      // rounding can leave a zero spread slightly negative
      sigma = (sum_squares - SAMPLES * mean * mean) / (SAMPLES - 1);
      sigma = sigma > 0.0 ? $sqrt(sigma) : 0.0;
      $display("population %0d %.6f %.8f %.4f %.4f", SAMPLES, mean, sigma / mean, duty_low, duty_high);
    end

    $display("done");
    $finish(0);
  end

endmodule
