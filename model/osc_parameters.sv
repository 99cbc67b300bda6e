`timescale 1ns / 1fs

// Parameters of the oscillator model from one file of block-run results. The
// file holds one group of lines a temperature, each group opened by a
// `temperature` line, and the mismatch sigmas once. Every output is the
// Lagrange interpolation over the file's temperatures, at the selected code.
module osc_parameters #(
  parameter PATH = ""
) (
  input  real        temp_c,
  input  logic [4:0] code,

  output real vref,
  output real vos_ota,
  output real a_loop,
  output real r_trim,
  output real m1,
  output real m2,
  output real v_start,
  output real c_eff1_0, c_eff1_1, c_eff1_2,
  output real c_eff2_0, c_eff2_1, c_eff2_2,
  output real t_d1_0, t_d1_1, t_d1_2,
  output real t_d2_0, t_d2_1, t_d2_2,

  // mismatch, as sigma (V) or as sigma over the value, when the file has it
  output real sigma_vos,
  output real sigma_vos_ota,
  output real sigma_m,
  output real sigma_c,
  output real sigma_r,
  output logic mismatch_known
);

  localparam int MAX_POINTS = 5;
  localparam int CODES = 32;

  int  points = 0;
  real point_temp    [0:MAX_POINTS-1];
  real point_vos_ota [0:MAX_POINTS-1];
  real point_a_loop  [0:MAX_POINTS-1];
  real point_m1      [0:MAX_POINTS-1];
  real point_m2      [0:MAX_POINTS-1];
  real point_v_start [0:MAX_POINTS-1];
  real point_r_trim  [0:MAX_POINTS*CODES-1];
  real point_c_eff1  [0:MAX_POINTS*3-1];
  real point_c_eff2  [0:MAX_POINTS*3-1];
  real point_t_d1    [0:MAX_POINTS*3-1];
  real point_t_d2    [0:MAX_POINTS*3-1];
  int  entries       [0:MAX_POINTS-1];
  logic loaded = 1'b0;
  initial mismatch_known = 1'b0;

  // Entries that each temperature needs: five scalars, the trim table and four fits
  localparam int ENTRIES = 5 + CODES + 4 * 3;

  initial begin : load
    int    handle, index, line_number, globals, sigmas;
    string line, key;
    real   value;

    handle = $fopen(PATH, "r");
    if (handle == 0) $fatal(1, "osc_parameters: cannot open '%s'", PATH);
    line_number = 0;
    globals = 0;
    sigmas = 0;

    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s", key) != 1) continue;

      if (key == "r_trim" || key == "c_eff1" || key == "c_eff2" || key == "t_d1" || key == "t_d2") begin
        if (points == 0) $fatal(1, "%s:%0d: %s before the first temperature", PATH, line_number, key);
        if ($sscanf(line, "%s %d %f", key, index, value) != 3)
          $fatal(1, "%s:%0d: cannot read '%s'", PATH, line_number, line);
        if (index < 0 || index >= (key == "r_trim" ? CODES : 3))
          $fatal(1, "%s:%0d: index %0d out of range", PATH, line_number, index);
        if      (key == "r_trim") point_r_trim[(points - 1) * CODES + index] = value;
        else if (key == "c_eff1") point_c_eff1[(points - 1) * 3 + index] = value;
        else if (key == "c_eff2") point_c_eff2[(points - 1) * 3 + index] = value;
        else if (key == "t_d1")   point_t_d1[(points - 1) * 3 + index] = value;
        else                      point_t_d2[(points - 1) * 3 + index] = value;
        entries[points - 1]++;
        continue;
      end

      if ($sscanf(line, "%s %f", key, value) != 2)
        $fatal(1, "%s:%0d: cannot read '%s'", PATH, line_number, line);
      if (key == "temperature") begin
        if (points == MAX_POINTS) $fatal(1, "%s:%0d: more than %0d temperatures", PATH, line_number, MAX_POINTS);
        point_temp[points] = value;
        entries[points] = 0;
        points++;
      end else if (key == "vref") begin
        vref = value;
        globals++;
      end else if (key == "sigma_vos") begin
        sigma_vos = value;
        sigmas++;
      end else if (key == "sigma_vos_ota") begin
        sigma_vos_ota = value;
        sigmas++;
      end else if (key == "sigma_m") begin
        sigma_m = value;
        sigmas++;
      end else if (key == "sigma_c") begin
        sigma_c = value;
        sigmas++;
      end else if (key == "sigma_r") begin
        sigma_r = value;
        sigmas++;
      end else if (key == "vos_ota" || key == "a_loop" || key == "m1" || key == "m2" || key == "v_start") begin
        if (points == 0) $fatal(1, "%s:%0d: %s before the first temperature", PATH, line_number, key);
        if      (key == "vos_ota") point_vos_ota[points - 1] = value;
        else if (key == "a_loop")  point_a_loop[points - 1] = value;
        else if (key == "m1")      point_m1[points - 1] = value;
        else if (key == "m2")      point_m2[points - 1] = value;
        else                       point_v_start[points - 1] = value;
        entries[points - 1]++;
      end else begin
        $fatal(1, "%s:%0d: unknown parameter '%s'", PATH, line_number, key);
      end
    end
    $fclose(handle);

    if (points == 0) $fatal(1, "%s: no temperature", PATH);
    if (globals != 1) $fatal(1, "%s: no vref", PATH);
    if (sigmas != 0 && sigmas != 5) $fatal(1, "%s: %0d of the 5 mismatch sigmas", PATH, sigmas);
    mismatch_known = sigmas == 5;
    for (int k = 0; k < points; k++)
      if (entries[k] != ENTRIES)
        $fatal(1, "%s: %0d of %0d entries at %g C", PATH, entries[k], ENTRIES, point_temp[k]);
    loaded = 1'b1;
  end

  // Lagrange weight of point k at temperature t
  function automatic real weight(input int k, input real t);
    real w = 1.0;
    for (int j = 0; j < points; j++)
      if (j != k) w = w * (t - point_temp[j]) / (point_temp[k] - point_temp[j]);
    return w;
  endfunction

  always @* begin
    real w;
    vos_ota = 0.0; a_loop = 0.0; r_trim = 0.0; m1 = 0.0; m2 = 0.0; v_start = 0.0;
    c_eff1_0 = 0.0; c_eff1_1 = 0.0; c_eff1_2 = 0.0; c_eff2_0 = 0.0; c_eff2_1 = 0.0; c_eff2_2 = 0.0;
    t_d1_0 = 0.0; t_d1_1 = 0.0; t_d1_2 = 0.0; t_d2_0 = 0.0; t_d2_1 = 0.0; t_d2_2 = 0.0;
    if (loaded) begin
      for (int k = 0; k < points; k++) begin
        w = weight(k, temp_c);
        vos_ota  += w * point_vos_ota[k];
        a_loop   += w * point_a_loop[k];
        m1       += w * point_m1[k];
        m2       += w * point_m2[k];
        v_start  += w * point_v_start[k];
        r_trim   += w * point_r_trim[k * CODES + code];
        c_eff1_0 += w * point_c_eff1[k * 3];
        c_eff1_1 += w * point_c_eff1[k * 3 + 1];
        c_eff1_2 += w * point_c_eff1[k * 3 + 2];
        c_eff2_0 += w * point_c_eff2[k * 3];
        c_eff2_1 += w * point_c_eff2[k * 3 + 1];
        c_eff2_2 += w * point_c_eff2[k * 3 + 2];
        t_d1_0   += w * point_t_d1[k * 3];
        t_d1_1   += w * point_t_d1[k * 3 + 1];
        t_d1_2   += w * point_t_d1[k * 3 + 2];
        t_d2_0   += w * point_t_d2[k * 3];
        t_d2_1   += w * point_t_d2[k * 3 + 1];
        t_d2_2   += w * point_t_d2[k * 3 + 2];
      end
    end
  end

endmodule
