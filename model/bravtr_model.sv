// ==============================================================================
// bravtr_model.sv    Real-number model of the Bravtr reference
// ==============================================================================
`timescale 1ns/1ps

module bravtr_model #(
  parameter string PARAMS = "bravtr_params.txt",
  parameter real   STEP   = 10e-9
) (
  input  real        temperature,
  input  real        vdd,
  input  logic [4:0] trim,
  input  logic       enable,
  output real        vref
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real KELVIN    = 273.15;
  localparam int  MAX_POLES = 12;
  localparam int  FIXED     = 35;
  localparam int  NAMES     = FIXED + 4 * MAX_POLES;

  // ------------------------------------------------------------------------------
  // Parameter file
  // ------------------------------------------------------------------------------
  string fixed_names[FIXED] = '{
    "t_nom", "vdd_nom", "k_ratio", "r1", "n0", "n1", "n2", "n3",
    "r2", "vsg0", "vsg1", "vsg2", "vsg3",
    "a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3", "m0", "m1", "m2", "m3",
    "r_base", "r_unit", "r_switch", "s_vdd", "r_filter", "c_filter", "c_load",
    "t_delay", "direct", "pole_count"};

  string path;
  string names[NAMES];
  real   values[NAMES];
  int    lines[NAMES];

  real t_nom,    vdd_nom,  k_ratio,  r1;
  real n0,       n1,       n2,       n3;
  real r2,       vsg0,     vsg1,     vsg2,     vsg3;
  real a0,       a1,       a2,       a3;
  real b0,       b1,       b2,       b3;
  real m0,       m1,       m2,       m3;
  real r_base,   r_unit,   r_switch, s_vdd;
  real r_filter, c_filter, c_load,   t_delay;
  real direct;
  int  pole_count;

  real pole_re    [MAX_POLES];
  real pole_im    [MAX_POLES];
  real residue_re [MAX_POLES];
  real residue_im [MAX_POLES];

  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic string strip(string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_name(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(is_digit(text[i]) || text[i] == "_"
            || (text[i] >= "a" && text[i] <= "z") || (text[i] >= "A" && text[i] <= "Z")))
        return 0;
    return 1;
  endfunction

  function automatic bit is_number(string text);
    int i      = 0;
    int digits = 0;
    int n      = text.len();
    if (i < n && (text[i] == "+" || text[i] == "-")) i++;
    while (i < n && is_digit(text[i])) begin i++; digits++; end
    if (i < n && text[i] == ".") begin
      i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == n;
  endfunction

  function automatic int find(string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real get(string name);
    return values[find(name)];
  endfunction

  task automatic read_params();
    string text, name, number;
    int    fd, count, hash, equals, index;

    for (int i = 0; i < FIXED; i++) names[i] = fixed_names[i];
    for (int k = 1; k <= MAX_POLES; k++) begin
      names[FIXED + 4 * (k - 1) + 0] = $sformatf("pole_%0d_re", k);
      names[FIXED + 4 * (k - 1) + 1] = $sformatf("pole_%0d_im", k);
      names[FIXED + 4 * (k - 1) + 2] = $sformatf("residue_%0d_re", k);
      names[FIXED + 4 * (k - 1) + 3] = $sformatf("residue_%0d_im", k);
    end
    foreach (lines[i]) lines[i] = 0;

    path = PARAMS;
    void'($value$plusargs("params=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bravtr_model: cannot open parameter file %s", path);

    // name = value lines
    count = 0;
    while ($fgets(text, fd) > 0) begin
      count++;
      hash = -1;
      for (int i = 0; i < text.len() && hash < 0; i++)
        if (text[i] == "#") hash = i;
      if (hash == 0) text = "";
      else if (hash > 0) text = text.substr(0, hash - 1);
      text = strip(text);
      if (text.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < text.len() && equals < 0; i++)
        if (text[i] == "=") equals = i;
      name   = "";
      number = "";
      if (equals > 0) name = strip(text.substr(0, equals - 1));
      if (equals > 0 && equals < text.len() - 1)
        number = strip(text.substr(equals + 1, text.len() - 1));
      if (!is_name(name) || !is_number(number))
        $fatal(1, "bravtr_model: %s:%0d: cannot read \"%s\" as name = number",
               path, count, text);

      index = find(name);
      if (index < 0)
        $fatal(1, "bravtr_model: %s:%0d: unknown name %s", path, count, name);
      if (lines[index] != 0)
        $fatal(1, "bravtr_model: %s:%0d: %s repeats line %0d",
               path, count, name, lines[index]);
      values[index] = number.atoreal();
      lines[index]  = count;
    end
    $fclose(fd);

    // required names and the pole set
    for (int i = 0; i < FIXED; i++)
      if (lines[i] == 0) $fatal(1, "bravtr_model: %s: %s is missing", path, names[i]);

    if (get("pole_count") != $floor(get("pole_count"))
        || get("pole_count") < 0 || get("pole_count") > MAX_POLES)
      $fatal(1, "bravtr_model: %s:%0d: pole_count = %g is not a whole number from 0 to %0d",
             path, lines[find("pole_count")], get("pole_count"), MAX_POLES);
    pole_count = $rtoi(get("pole_count"));

    for (int i = FIXED; i < NAMES; i++) begin
      index = (i - FIXED) / 4 + 1;
      if (index <= pole_count && lines[i] == 0)
        $fatal(1, "bravtr_model: %s: %s is missing", path, names[i]);
      if (index > pole_count && lines[i] != 0)
        $fatal(1, "bravtr_model: %s:%0d: %s is beyond pole_count = %0d",
               path, lines[i], names[i], pole_count);
    end

    for (int k = 0; k < pole_count; k++) begin
      pole_re[k]    = values[FIXED + 4 * k + 0];
      pole_im[k]    = values[FIXED + 4 * k + 1];
      residue_re[k] = values[FIXED + 4 * k + 2];
      residue_im[k] = values[FIXED + 4 * k + 3];
      if (!(pole_re[k] < 0))
        $fatal(1, "bravtr_model: %s:%0d: pole_%0d_re = %g must be negative",
               path, lines[FIXED + 4 * k], k + 1, pole_re[k]);
      if (pole_im[k] < 0)
        $fatal(1, "bravtr_model: %s:%0d: pole_%0d_im = %g must not be negative, list the upper pole of a pair",
               path, lines[FIXED + 4 * k + 1], k + 1, pole_im[k]);
      if (pole_im[k] == 0 && residue_im[k] != 0)
        $fatal(1, "bravtr_model: %s:%0d: residue_%0d_im = %g must be 0 for a real pole",
               path, lines[FIXED + 4 * k + 3], k + 1, residue_im[k]);
    end

    t_nom    = get("t_nom");     vdd_nom  = get("vdd_nom");
    k_ratio  = get("k_ratio");   r1       = get("r1");
    n0       = get("n0");        n1       = get("n1");        n2       = get("n2");
    n3       = get("n3");
    r2       = get("r2");
    vsg0     = get("vsg0");      vsg1     = get("vsg1");      vsg2     = get("vsg2");
    vsg3     = get("vsg3");
    a0       = get("a0");        a1       = get("a1");        a2       = get("a2");
    a3       = get("a3");
    b0       = get("b0");        b1       = get("b1");        b2       = get("b2");
    b3       = get("b3");
    m0       = get("m0");        m1       = get("m1");        m2       = get("m2");
    m3       = get("m3");
    r_base   = get("r_base");    r_unit   = get("r_unit");
    r_switch = get("r_switch");  s_vdd    = get("s_vdd");
    r_filter = get("r_filter");  c_filter = get("c_filter");  c_load   = get("c_load");
    t_delay  = get("t_delay");   direct   = get("direct");
  endtask

  // ------------------------------------------------------------------------------
  // Step factors
  // ------------------------------------------------------------------------------
  // Each mode is advanced exactly over one step with its input held, which
  // needs exp(x) - 1 to full precision when the step is far below the time
  // constant. A 300 Hz pole at a 1 ns step would lose six digits otherwise.
  function real expm1(real x);
    if (x > -1e-5 && x < 1e-5) return x * (1.0 + x / 2.0 * (1.0 + x / 3.0 * (1.0 + x / 4.0)));
    return $exp(x) - 1.0;
  endfunction

  real h;
  real decay_re [MAX_POLES];
  real decay_im [MAX_POLES];
  real gain_re  [MAX_POLES];
  real gain_im  [MAX_POLES];

  // e^(p h) and (e^(p h) - 1) / p for every pole
  task automatic step_factors();
    real a, b, magnitude, growth, sine, cosine, minus_re, minus_im;
    h = $rtoi(STEP * 1e12 + 0.5) * 1e-12;
    if (h < 1e-12) $fatal(1, "bravtr_model: STEP = %g s is below the 1 ps time precision", STEP);
    for (int k = 0; k < pole_count; k++) begin
      a         = pole_re[k] * h;
      b         = pole_im[k] * h;
      growth    = $exp(a);
      sine      = $sin(b);
      cosine    = $cos(b);
      decay_re[k] = growth * cosine;
      decay_im[k] = growth * sine;
      minus_re  = expm1(a) * cosine - 2.0 * $sin(b / 2.0) ** 2;
      minus_im  = growth * sine;
      magnitude = pole_re[k] ** 2 + pole_im[k] ** 2;
      gain_re[k] = (minus_re * pole_re[k] + minus_im * pole_im[k]) / magnitude;
      gain_im[k] = (minus_im * pole_re[k] - minus_re * pole_im[k]) / magnitude;
    end
  endtask

  // ------------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------------
  real mode_re [MAX_POLES];
  real mode_im [MAX_POLES];
  real filtered;
  real held_u, held_vth, fraction;
  bit  held_valid;
  bit  running, starting;
  real t_enable;
  longint steps;
  bit  [3:0] bad, reported;

  // tap voltage and filter, kept until temperature or code change
  real tau;
  real v_nom;
  real last_temperature;
  int  last_code;

  task settle_modes(real u);
    real magnitude;
    for (int k = 0; k < pole_count; k++) begin
      magnitude  = pole_re[k] * pole_re[k] + pole_im[k] * pole_im[k];
      mode_re[k] = -u * pole_re[k] / magnitude;
      mode_im[k] =  u * pole_im[k] / magnitude;
    end
  endtask

  function real ripple(real u);
    real y;
    y = direct * u;
    for (int k = 0; k < pole_count; k++)
      if (pole_im[k] > 0) y += 2.0 * (residue_re[k] * mode_re[k] - residue_im[k] * mode_im[k]);
      else                y += residue_re[k] * mode_re[k];
    return y;
  endfunction

  task update_tap(real temp, int code);
    real dt, vt, n, i_ptat, vsg, i_vtp, a, b, m;
    if (temp == last_temperature && code == last_code) return;
    dt     = temp - t_nom;
    vt     = BOLTZMANN * (temp + KELVIN) / CHARGE;
    n      = n0 + n1 * dt + n2 * dt * dt + n3 * dt * dt * dt;
    i_ptat = n * vt * $ln(k_ratio) / r1;
    vsg    = vsg0 + vsg1 * dt + vsg2 * dt * dt + vsg3 * dt * dt * dt;
    i_vtp  = vsg / r2;
    a      = a0 + a1 * dt + a2 * dt * dt + a3 * dt * dt * dt;
    b      = b0 + b1 * dt + b2 * dt * dt + b3 * dt * dt * dt;
    m      = m0 + m1 * dt + m2 * dt * dt + m3 * dt * dt * dt;
    v_nom  = m * (a * i_ptat + b * i_vtp) * (r_base + code * r_unit);
    if (code != last_code) begin
      tau      = (r_base + code * r_unit + r_switch + r_filter) * (c_filter + c_load);
      fraction = -expm1(-h / tau);
    end
    last_temperature = temp;
    last_code        = code;
  endtask

  // ------------------------------------------------------------------------------
  // One step
  // ------------------------------------------------------------------------------
  task advance();
    real x_re, x_im;
    if (!held_valid) return;
    for (int k = 0; k < pole_count; k++) begin
      x_re = mode_re[k];
      x_im = mode_im[k];
      mode_re[k] = decay_re[k] * x_re - decay_im[k] * x_im + gain_re[k] * held_u;
      mode_im[k] = decay_re[k] * x_im + decay_im[k] * x_re + gain_im[k] * held_u;
    end
    filtered = filtered + fraction * (held_vth - filtered);
  endtask

  // Unknown bits are caught with !== and the XOR reduction rather than
  // $isunknown, because a system call costs several microseconds per step
  // in vvp.
  task check_inputs();
    bit [3:0] fresh;
    bad[0]   = !(temperature >= -40.0 && temperature <= 125.0);
    bad[1]   = (^trim) === 1'bx;
    bad[2]   = enable !== 1'b0 && enable !== 1'b1;
    bad[3]   = enable === 1'b1 && !(vdd >= 3.0 && vdd <= 5.5);
    fresh    = bad & ~reported;
    reported = bad;
    if (fresh[0]) $error("bravtr_model: temperature = %g C is outside -40 to 125 C", temperature);
    if (fresh[1]) $error("bravtr_model: trim = %b has X or Z bits", trim);
    if (fresh[2]) $error("bravtr_model: enable = %b is X or Z", enable);
    if (fresh[3]) $error("bravtr_model: vdd = %g V is outside 3.0 to 5.5 V with enable high", vdd);
  endtask

  task tick();
    real now, u;

    advance();
    check_inputs();
    now = steps * h;
    steps++;
    if (bad != 0) begin
      held_valid = 0;
      vref       = $bitstoreal(64'h7ff8_0000_0000_0000);
      return;
    end

    u = vdd - vdd_nom;
    update_tap(temperature, trim);

    // off, or the first step after enable rose
    if (enable === 1'b0) running = 0;
    if (enable === 1'b1 && !running) begin
      running  = 1;
      starting = 1;
      t_enable = now;
    end
    if (!running || starting) begin
      settle_modes(u);
      filtered = 0.0;
    end
    starting = 0;

    if (!running || now < t_enable + t_delay) held_vth = 0.0;
    else                                      held_vth = v_nom;

    // The pole set is the supply transfer to vref, filter included, so the
    // supply term scales the filtered output rather than the tap.
    held_u     = u;
    held_valid = 1;
    vref       = filtered * (1.0 + s_vdd * ripple(u));
  endtask

  // The edge between two steps sets the start-up time, so the delay does
  // not depend on STEP.
  always @(enable) begin
    if (enable === 1'b0) running = 0;
    else if (enable === 1'b1 && !running) begin
      running  = 1;
      starting = 1;
      t_enable = $realtime * 1e-9;
    end
  end

  // ------------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------------
  // The first step waits one delta so that inputs driven at time 0 are
  // seen, not their power-up X.
  initial begin
    vref       = 0.0;
    filtered   = 0.0;
    held_valid = 0;
    reported   = 0;
    steps      = 0;
    last_code  = -1;
    read_params();
    step_factors();
    #0;
    forever begin
      tick();
      #(h * 1e9);
    end
  end

endmodule
