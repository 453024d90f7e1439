// ==============================================================================
// bravtr_model_tb.sv    Self-checking testbench of the Bravtr model
// ==============================================================================
`timescale 1ns/1ps

module bravtr_model_tb;

  localparam real BOLTZMANN   = 1.380649e-23;
  localparam real CHARGE      = 1.602176634e-19;
  localparam real KELVIN      = 273.15;
  localparam real PI          = 3.14159265358979323846;
  localparam real SUPPLY      = 3.6;
  localparam real COARSE_STEP = 1e-6;
  localparam real FINE_STEP   = 2e-9;
  localparam real RIPPLE      = 10e-3;
  localparam real FREQUENCY   = 1e6;
  localparam int  PERIODS     = 20;
  localparam real TOLERANCE   = 0.02;

  // enable edge off the step grid
  localparam real T_ENABLE    = 20e-6 + 0.3e-9;

  // ------------------------------------------------------------------------------
  // Models under test
  // ------------------------------------------------------------------------------
  // The coarse models hold one code each, so the whole ladder settles in one
  // wait. The fine model steps 500 times per ripple period and sets the run
  // time of the testbench.
  real        coarse_temperature, coarse_vdd;
  logic       coarse_enable;
  real        ladder_vref [32];

  real        probe_temperature, probe_vdd, probe_vref;
  logic [4:0] probe_trim;
  logic       probe_enable;

  real        fine_temperature, fine_vdd, fine_vref;
  logic [4:0] fine_trim;
  logic       fine_enable;

  for (genvar code = 0; code < 32; code++) begin : ladder
    real vref;
    bravtr_model #(.STEP(COARSE_STEP)) model (
      .temperature (coarse_temperature),
      .vdd         (coarse_vdd),
      .trim        (5'(code)),
      .enable      (coarse_enable),
      .vref        (vref)
    );
    always @(vref) ladder_vref[code] = vref;
  end

  bravtr_model #(.STEP(COARSE_STEP)) probe (
    .temperature (probe_temperature),
    .vdd         (probe_vdd),
    .trim        (probe_trim),
    .enable      (probe_enable),
    .vref        (probe_vref)
  );

  bravtr_model #(.STEP(FINE_STEP)) fine (
    .temperature (fine_temperature),
    .vdd         (fine_vdd),
    .trim        (fine_trim),
    .enable      (fine_enable),
    .vref        (fine_vref)
  );

  // ------------------------------------------------------------------------------
  // Parameter file
  // ------------------------------------------------------------------------------
  string path;
  string names[$];
  real   values[$];

  task automatic read_params();
    string text, name, number;
    int    fd, hash, equals;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "bravtr_model_tb: give the parameter file as +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bravtr_model_tb: cannot open %s", path);
    while ($fgets(text, fd) > 0) begin
      hash   = -1;
      equals = -1;
      for (int i = text.len() - 1; i >= 0; i--) begin
        if (text[i] == "#") hash = i;
        if (text[i] == "=") equals = i;
      end
      if (equals <= 0 || (hash >= 0 && hash < equals)) continue;
      if (hash >= 0) text = text.substr(0, hash - 1);
      void'($sscanf(text.substr(0, equals - 1), "%s", name));
      number = text.substr(equals + 1, text.len() - 1);
      names.push_back(name);
      values.push_back(number.atoreal());
    end
    $fclose(fd);
  endtask

  function automatic real param(string name);
    foreach (names[i])
      if (names[i] == name) return values[i];
    $fatal(1, "bravtr_model_tb: %s has no %s", path, name);
    return 0.0;
  endfunction

  // ------------------------------------------------------------------------------
  // Expected values
  // ------------------------------------------------------------------------------
  function automatic real cubic(string name, real dt);
    return param({name, "0"}) + param({name, "1"}) * dt + param({name, "2"}) * dt * dt
         + param({name, "3"}) * dt * dt * dt;
  endfunction

  function automatic real output_current(real temp);
    real dt, vt, i_ptat, i_vtp;
    dt     = temp - param("t_nom");
    vt     = BOLTZMANN * (temp + KELVIN) / CHARGE;
    i_ptat = cubic("n", dt) * vt * $ln(param("k_ratio")) / param("r1");
    i_vtp  = cubic("vsg", dt) / param("r2");
    return cubic("m", dt) * (cubic("a", dt) * i_ptat + cubic("b", dt) * i_vtp);
  endfunction

  function automatic real tap_voltage(real temp, int code);
    return output_current(temp) * (param("r_base") + code * param("r_unit"));
  endfunction

  function automatic real time_constant(int code);
    return (param("r_base") + code * param("r_unit") + param("r_switch") + param("r_filter"))
         * (param("c_filter") + param("c_load"));
  endfunction

  // G(j w) summed from the pole list, the conjugate of every pair included
  task automatic supply_gain(input real w, output real gain_re, output real gain_im);
    real pr, pi, rr, ri, dr, di, magnitude;
    gain_re = param("direct");
    gain_im = 0.0;
    for (int k = 1; k <= $rtoi(param("pole_count")); k++) begin
      pr = param($sformatf("pole_%0d_re", k));
      pi = param($sformatf("pole_%0d_im", k));
      rr = param($sformatf("residue_%0d_re", k));
      ri = param($sformatf("residue_%0d_im", k));
      dr = -pr;
      di = w - pi;
      magnitude = dr * dr + di * di;
      gain_re  += (rr * dr + ri * di) / magnitude;
      gain_im  += (ri * dr - rr * di) / magnitude;
      if (pi > 0) begin
        di = w + pi;
        magnitude = dr * dr + di * di;
        gain_re  += (rr * dr - ri * di) / magnitude;
        gain_im  += (-ri * dr - rr * di) / magnitude;
      end
    end
  endtask

  // settled VREF, G(0) written out for the supply term
  function automatic real settled_vref(real temp, int code, real supply);
    real gain;
    gain = param("direct");
    for (int k = 1; k <= $rtoi(param("pole_count")); k++)
      gain -= (param($sformatf("pole_%0d_im", k)) > 0 ? 2.0 : 1.0)
            * (param($sformatf("residue_%0d_re", k)) * param($sformatf("pole_%0d_re", k))
             + param($sformatf("residue_%0d_im", k)) * param($sformatf("pole_%0d_im", k)))
            / (param($sformatf("pole_%0d_re", k)) ** 2 + param($sformatf("pole_%0d_im", k)) ** 2);
    return tap_voltage(temp, code) * (1.0 + param("s_vdd") * gain * (supply - param("vdd_nom")));
  endfunction

  // ------------------------------------------------------------------------------
  // Reporting
  // ------------------------------------------------------------------------------
  int failures = 0;

  function automatic bit is_nan(real x);
    return x != x;
  endfunction

  function automatic real magnitude_of(real x);
    return x < 0 ? -x : x;
  endfunction

  task automatic report(string name, bit ok, string measured, string expected);
    $display("check %s: %s (%s, %s)", name, ok ? "pass" : "FAIL", measured, expected);
    if (!ok) failures++;
  endtask

  // ------------------------------------------------------------------------------
  // Static checks, coarse step
  // ------------------------------------------------------------------------------
  task automatic static_checks();
    real expected, unit_step, step, deviation, worst, worst_step, smallest;
    int  worst_code, smallest_code;

    coarse_temperature = 27.0;
    coarse_vdd         = SUPPLY;
    coarse_enable      = 1'b1;
    probe_temperature  = 27.0;
    probe_vdd          = SUPPLY;
    probe_trim         = 5'b10000;
    probe_enable       = 1'b1;
    #((param("t_delay") + 20.0 * time_constant(31)) * 1e9);

    // untrimmed VREF
    expected = settled_vref(27.0, 16, SUPPLY);
    report("vref_untrimmed", magnitude_of(probe_vref / expected - 1.0) <= 1e-6,
           $sformatf("measured %.9e V", probe_vref), $sformatf("expected %.9e V", expected));

    // trim steps
    unit_step     = settled_vref(27.0, 1, SUPPLY) - settled_vref(27.0, 0, SUPPLY);
    worst         = -1.0;
    smallest      = ladder_vref[1] - ladder_vref[0];
    smallest_code = 1;
    for (int code = 1; code < 32; code++) begin
      step      = ladder_vref[code] - ladder_vref[code - 1];
      deviation = magnitude_of(step / unit_step - 1.0);
      if (!(deviation <= worst)) begin
        worst      = deviation;
        worst_step = step;
        worst_code = code;
      end
      if (!(step >= smallest)) begin
        smallest      = step;
        smallest_code = code;
      end
    end
    report("trim_monotonic", smallest > 0,
           $sformatf("smallest step %.4e V into code %0d", smallest, smallest_code),
           "expected above 0");
    report("trim_step", worst <= 1e-3,
           $sformatf("worst step %.6e V into code %0d", worst_step, worst_code),
           $sformatf("expected %.6e V within 0.1 %%", unit_step));

    // out of range
    range_case("range_hot",    130.0, SUPPLY, 5'b10000);
    range_case("range_cold",   -45.0, SUPPLY, 5'b10000);
    range_case("range_trim",    27.0, SUPPLY, 5'b1x000);
    range_case("range_supply",  27.0, 2.5,              5'b10000);
  endtask

  // One input out of range gives NaN, and the model must give a number again
  // once it is back.
  task automatic range_case(string name, real temp, real supply, logic [4:0] code);
    real bad, good;
    probe_temperature = temp;
    probe_vdd         = supply;
    probe_trim        = code;
    #(3.0 * COARSE_STEP * 1e9);
    bad = probe_vref;
    probe_temperature = 27.0;
    probe_vdd         = SUPPLY;
    probe_trim        = 5'b10000;
    #(3.0 * COARSE_STEP * 1e9);
    good = probe_vref;
    report(name, is_nan(bad) && !is_nan(good) && good - good == 0.0,
           $sformatf("measured %g V, then %g V back in range", bad, good),
           "expected nan, then a number");
  endtask

  // ------------------------------------------------------------------------------
  // Start-up monitor
  // ------------------------------------------------------------------------------
  bit  watching    = 0;
  real final_value = 0.0;
  real early_peak  = 0.0;
  real settled_at  = -1.0;
  real t_on        = 0.0;

  always @(fine_vref) begin
    if (watching) begin
      if ($realtime * 1e-9 < t_on) begin
        if (!(magnitude_of(fine_vref) <= early_peak)) early_peak = magnitude_of(fine_vref);
      end
      if (settled_at < 0 && magnitude_of(fine_vref - final_value) <= 0.01 * final_value)
        settled_at = $realtime * 1e-9;
    end
  end

  // ------------------------------------------------------------------------------
  // Dynamic checks, fine step
  // ------------------------------------------------------------------------------
  task automatic dynamic_checks();
    real tau, expected, measured, w, phase, level, sum_sin, sum_cos;
    real gain_re, gain_im, gain, flat;
    int  per_period, settle, window;

    tau         = time_constant(16);
    final_value = settled_vref(27.0, 16, SUPPLY);
    t_on        = T_ENABLE + param("t_delay");
    fine_temperature = 27.0;
    fine_vdd         = SUPPLY;
    fine_trim        = 5'b10000;
    fine_enable      = 1'b0;
    watching         = 1;

    // start-up
    #(T_ENABLE * 1e9);
    fine_enable = 1'b1;
    #((param("t_delay") + 1.5 * tau * $ln(100.0)) * 1e9);
    watching = 0;
    report("startup_delay", early_peak < 1e-6,
           $sformatf("peak %.3e V before enable + t_delay", early_peak),
           "expected below 1e-6 V");
    expected = tau * $ln(100.0);
    measured = settled_at - t_on;
    report("startup_settle", settled_at > 0 && magnitude_of(measured / expected - 1.0) <= 0.02,
           $sformatf("within 1 %% after %.4e s", measured),
           $sformatf("expected %.4e s within 2 %%", expected));

    // Ripple, driven and sampled half a step away from the model steps. The
    // start-up tail has decayed for 7 time constants by now, and 10 more
    // leave it far below the ripple.
    #(($ceil($realtime / (FINE_STEP * 1e9)) + 0.5) * FINE_STEP * 1e9 - $realtime);
    w          = 2.0 * PI * FREQUENCY;
    per_period = $rtoi(1.0 / (FREQUENCY * FINE_STEP) + 0.5);
    settle     = $rtoi(10.0 * tau / FINE_STEP);
    window     = PERIODS * per_period;
    sum_sin    = 0.0;
    sum_cos    = 0.0;
    for (int i = 0; i < settle + window; i++) begin
      phase    = 2.0 * PI * (i % per_period) / per_period;
      fine_vdd = SUPPLY + RIPPLE * $sin(phase);
      if (i >= settle) begin
        level    = fine_vref - final_value;
        sum_sin += level * $sin(phase);
        sum_cos += level * $cos(phase);
      end
      #(FINE_STEP * 1e9);
    end
    measured = 2.0 / window * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos);

    supply_gain(w, gain_re, gain_im);
    gain     = $sqrt(gain_re * gain_re + gain_im * gain_im);
    expected = RIPPLE * tap_voltage(27.0, 16) * param("s_vdd") * gain;
    report("ripple", magnitude_of(measured / expected - 1.0) <= TOLERANCE,
           $sformatf("measured %.4e V", measured),
           $sformatf("expected %.4e V within 2 %%, |G| = %.3f", expected, gain));

    // A model that lost the poles, or a factor of 2, must miss by far more
    // than the tolerance.
    supply_gain(0.0, gain_re, gain_im);
    flat = expected * gain_re / gain;
    report("ripple_margin",
           magnitude_of(measured / flat - 1.0) > 10.0 * TOLERANCE
           && magnitude_of(measured / (2.0 * expected) - 1.0) > 10.0 * TOLERANCE
           && magnitude_of(measured / (0.5 * expected) - 1.0) > 10.0 * TOLERANCE,
           $sformatf("measured %.4e V", measured),
           $sformatf("flat supply %.4e V, half %.4e V, twice %.4e V",
                     flat, 0.5 * expected, 2.0 * expected));
  endtask

  // ------------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------------
  initial begin
    read_params();
    fork
      static_checks();
      dynamic_checks();
    join
    if (failures == 0) begin
      $display("model bench: PASS");
      $finish;
    end
    $display("model bench: FAIL (%0d checks)", failures);
    $fatal(1, "bravtr_model_tb: %0d checks failed", failures);
  end

endmodule
