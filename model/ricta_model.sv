// Real-number model of the Ricta loop, one clock cycle a step.
`timescale 1ns / 1ps

module ricta_model (
    input  logic       clk,                   // P1 while high, P2 while low
    input  logic       test,                  // input shorted to common mode
    input  real        vin,                   // VINP - VINN
    output logic [6:0] q,
    output real        x1,
    output real        x2
);

  localparam int UNITS = 7;
  localparam int NAMES = 62;
  localparam real OSR = 32.0;
  localparam real PI = 3.14159265358979323846;

  // PARAMETER TABLE
  string name [NAMES];
  real   value [NAMES];
  bit    given [NAMES];
  bit    loaded = 0;

  real vrefp, vrefn, vcm, vcmi;
  real int1_unit_p [UNITS], int1_unit_n [UNITS];
  real int1_ci_p, int1_ci_n, int1_resonator;
  real int2_sampling_p, int2_sampling_n;
  real int2_unit_p [UNITS], int2_unit_n [UNITS];
  real int2_ci_p, int2_ci_n;
  real ota1_gain, ota1_gbw, ota1_beta, ota1_slew;
  real ota2_gain, ota2_gbw, ota2_beta, ota2_slew;
  real phase_s;
  real trip [UNITS];
  real ktc_uvrms, ota_uvrms;
  real vc1, vc2;
  real int1_sum_p, int1_sum_n, int2_sum_p, int2_sum_n;
  real alpha1, alpha2;
  real at_vrefp, at_vrefn, at_vcm;           // shape() of the fixed plate voltages

  // STATE
  real x1_state, x2_state;                    // left by the last P2
  real x1_next, x2_next;                      // at the end of the coming P2
  longint unsigned random_state;

  // NAMES
  task automatic list_names();
    int i = 0;
    name[i++] = "vrefp_v";
    name[i++] = "vrefn_v";
    name[i++] = "vcm_v";
    name[i++] = "vcmi_v";
    for (int k = 0; k < UNITS; k++) name[i++] = $sformatf("int1_unit_p%0d", k);
    for (int k = 0; k < UNITS; k++) name[i++] = $sformatf("int1_unit_n%0d", k);
    name[i++] = "int1_ci_p";
    name[i++] = "int1_ci_n";
    name[i++] = "int1_resonator";
    name[i++] = "int2_sampling_p";
    name[i++] = "int2_sampling_n";
    for (int k = 0; k < UNITS; k++) name[i++] = $sformatf("int2_unit_p%0d", k);
    for (int k = 0; k < UNITS; k++) name[i++] = $sformatf("int2_unit_n%0d", k);
    name[i++] = "int2_ci_p";
    name[i++] = "int2_ci_n";
    name[i++] = "ota1_gain";
    name[i++] = "ota1_gbw_hz";
    name[i++] = "ota1_beta";
    name[i++] = "ota1_slew_v_per_s";
    name[i++] = "ota2_gain";
    name[i++] = "ota2_gbw_hz";
    name[i++] = "ota2_beta";
    name[i++] = "ota2_slew_v_per_s";
    name[i++] = "phase_s";
    for (int k = 0; k < UNITS; k++) name[i++] = $sformatf("trip%0d", k);
    name[i++] = "ktc_uvrms";
    name[i++] = "ota_uvrms";
    name[i++] = "mim_vc1_per_v";
    name[i++] = "mim_vc2_per_v2";
    name[i++] = "seed";
    name[i++] = "x1_start_v";
    name[i++] = "x2_start_v";
    if (i != NAMES) $fatal(1, "ricta_model: name table holds %0d names, not %0d", i, NAMES);
  endtask

  function automatic int index_of(string key);
    for (int i = 0; i < NAMES; i++)
      if (name[i] == key) return i;
    return -1;
  endfunction

  function automatic real parameter_value(string key);
    int i = index_of(key);
    if (i < 0) $fatal(1, "ricta_model: no parameter %s", key);
    return value[i];
  endfunction

  function automatic bit is_digit(string text, int i);
    return i < text.len() && text[i] >= "0" && text[i] <= "9";
  endfunction

  // Decimal number with an optional exponent. $sscanf alone takes "1.0x" as 1.0 and "nan" as NaN.
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (is_digit(text, i)) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (is_digit(text, i)) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (is_digit(text, i)) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  // PARAMETER FILE
  task automatic read_parameters();
    string path, line, key, text, extra;
    int file, count, i, line_number, hash;
    real number;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "ricta_model: no +model_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ricta_model: cannot open %s", path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      hash = -1;
      for (int c = 0; c < line.len() && hash < 0; c++)
        if (line[c] == "#") hash = c;
      if (hash == 0) continue;
      if (hash > 0) line = line.substr(0, hash - 1);

      count = $sscanf(line, "%s %s %s", key, text, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "ricta_model: %s line %0d is not 'name value'", path, line_number);

      i = index_of(key);
      if (i < 0) $fatal(1, "ricta_model: %s line %0d has the unknown name %s", path, line_number, key);
      if (given[i]) $fatal(1, "ricta_model: %s line %0d repeats %s", path, line_number, key);
      if (!is_number(text) || $sscanf(text, "%f", number) != 1)
        $fatal(1, "ricta_model: %s line %0d, %s = '%s' is not a number", path, line_number, key, text);
      value[i] = number;
      given[i] = 1;
    end
    $fclose(file);

    for (int j = 0; j < NAMES; j++)
      if (!given[j]) $fatal(1, "ricta_model: %s has no %s", path, name[j]);
  endtask

  // RANGE CHECKS
  function automatic bit starts_with(string text, string prefix);
    return text.len() >= prefix.len() && text.substr(0, prefix.len() - 1) == prefix;
  endfunction

  function automatic bit is_capacitance(string key);
    return starts_with(key, "int1_unit") || starts_with(key, "int1_ci") || starts_with(key, "int2_");
  endfunction

  task automatic require_above(string key, real low);
    if (!(parameter_value(key) > low))
      $fatal(1, "ricta_model: %s = %g must be above %g", key, parameter_value(key), low);
  endtask

  task automatic check_ranges();
    for (int i = 0; i < NAMES; i++)
      if (is_capacitance(name[i])) require_above(name[i], 0.0);
    for (int k = 1; k <= 2; k++) begin
      require_above($sformatf("ota%0d_gain", k), 1.0);
      require_above($sformatf("ota%0d_gbw_hz", k), 0.0);
      require_above($sformatf("ota%0d_beta", k), 0.0);
      require_above($sformatf("ota%0d_slew_v_per_s", k), 0.0);
      if (parameter_value($sformatf("ota%0d_beta", k)) > 1.0)
        $fatal(1, "ricta_model: ota%0d_beta = %g is above 1", k, parameter_value($sformatf("ota%0d_beta", k)));
    end
    require_above("phase_s", 0.0);
    if (parameter_value("ktc_uvrms") < 0.0 || parameter_value("ota_uvrms") < 0.0)
      $fatal(1, "ricta_model: noise figures must not be negative");
    if (parameter_value("seed") != $floor(parameter_value("seed"))
        || parameter_value("seed") < 0.0 || parameter_value("seed") > 2147483647.0)
      $fatal(1, "ricta_model: seed = %g is not an integer from 0 to 2^31 - 1", parameter_value("seed"));
  endtask

  task automatic assign_parameters();
    vrefp = parameter_value("vrefp_v");
    vrefn = parameter_value("vrefn_v");
    vcm = parameter_value("vcm_v");
    vcmi = parameter_value("vcmi_v");
    for (int k = 0; k < UNITS; k++) begin
      int1_unit_p[k] = parameter_value($sformatf("int1_unit_p%0d", k));
      int1_unit_n[k] = parameter_value($sformatf("int1_unit_n%0d", k));
      int2_unit_p[k] = parameter_value($sformatf("int2_unit_p%0d", k));
      int2_unit_n[k] = parameter_value($sformatf("int2_unit_n%0d", k));
      trip[k] = parameter_value($sformatf("trip%0d", k));
    end
    int1_ci_p = parameter_value("int1_ci_p");
    int1_ci_n = parameter_value("int1_ci_n");
    int1_resonator = parameter_value("int1_resonator");
    int2_sampling_p = parameter_value("int2_sampling_p");
    int2_sampling_n = parameter_value("int2_sampling_n");
    int2_ci_p = parameter_value("int2_ci_p");
    int2_ci_n = parameter_value("int2_ci_n");
    ota1_gain = parameter_value("ota1_gain");
    ota1_gbw = parameter_value("ota1_gbw_hz");
    ota1_beta = parameter_value("ota1_beta");
    ota1_slew = parameter_value("ota1_slew_v_per_s");
    ota2_gain = parameter_value("ota2_gain");
    ota2_gbw = parameter_value("ota2_gbw_hz");
    ota2_beta = parameter_value("ota2_beta");
    ota2_slew = parameter_value("ota2_slew_v_per_s");
    phase_s = parameter_value("phase_s");
    ktc_uvrms = parameter_value("ktc_uvrms");
    ota_uvrms = parameter_value("ota_uvrms");
    vc1 = parameter_value("mim_vc1_per_v");
    vc2 = parameter_value("mim_vc2_per_v2");
    random_state = splitmix($rtoi(parameter_value("seed")));
    x1_state = parameter_value("x1_start_v");
    x2_state = parameter_value("x2_start_v");
  endtask

  // LEAK TERMS
  // The resonator capacitor sits on int1's summing node, so it loads ota1 like a sampling capacitor.
  task automatic leak_terms();
    int1_sum_p = 0.0;
    int1_sum_n = 0.0;
    int2_sum_p = 0.0;
    int2_sum_n = 0.0;
    for (int k = 0; k < UNITS; k++) begin
      int1_sum_p += int1_unit_p[k];
      int1_sum_n += int1_unit_n[k];
      int2_sum_p += int2_unit_p[k];
      int2_sum_n += int2_unit_n[k];
    end
    alpha1 = ((int1_sum_p / int1_ci_p + int1_sum_n / int1_ci_n) / 2.0
              + (int1_resonator < 0.0 ? -int1_resonator : int1_resonator)) / ota1_gain;
    alpha2 = ((int2_sampling_p + int2_sum_p) / int2_ci_p
              + (int2_sampling_n + int2_sum_n) / int2_ci_n) / 2.0 / ota2_gain;
  endtask

  initial begin
    list_names();
    read_parameters();
    check_ranges();
    assign_parameters();
    leak_terms();
    at_vrefp = shape(vrefp - vcmi);
    at_vrefn = shape(vrefn - vcmi);
    at_vcm = shape(vcm - vcmi);
    x1_next = x1_state;
    x2_next = x2_state;
    x1 = x1_state;
    x2 = x2_state;
    q = '0;
    loaded = 1;
  end

  // NOISE
  // xorshift64* seeded through splitmix64, so the draws depend only on the seed.
  function automatic longint unsigned splitmix(longint unsigned seed);
    longint unsigned z = seed + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform();
    longint unsigned product;
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    product = random_state * 64'h2545F4914F6CDD1D;
    return (real'(product[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  task automatic normal_pair(output real first, output real second);
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    first = radius * $cos(angle);
    second = radius * $sin(angle);
  endtask

  // MIM CAPACITOR
  // Charge is C0 * shape(V), so the units on one reference can be summed before the shape is applied.
  function automatic real shape(real v);
    return v + vc1 * v * v / 2.0 + vc2 * v * v * v / 3.0;
  endfunction

  // Newton steps from the linear answer, two for coefficients of ppm per volt.
  function automatic real voltage(real c, real target, real guess);
    real v = guess;
    real correction;
    for (int i = 0; i < 8; i++) begin
      correction = (c * shape(v) - target) / (c * (1.0 + vc1 * v + vc2 * v * v));
      v -= correction;
      if (correction < 1e-13 && correction > -1e-13) break;
    end
    return v;
  endfunction

  // Output step of one side when charge moves onto its Ci. Ci's voltage is output minus summing node.
  function automatic real side_step(real ci, real output_v, real moved);
    real held = output_v - vcmi;
    return voltage(ci, ci * shape(held) + moved, held + moved / ci) - held;
  endfunction

  // SETTLING
  function automatic real settling_error(real step, real tau, real slew);
    real size = step < 0.0 ? -step : step;
    real direction = step < 0.0 ? -1.0 : 1.0;
    real slewing;
    if (size <= slew * tau) return step * $exp(-phase_s / tau);
    slewing = size / slew - tau;
    if (slewing < phase_s) return direction * slew * tau * $exp(-(phase_s - slewing) / tau);
    return step - direction * slew * phase_s;
  endfunction

  function automatic real integrate(real x, real change, real alpha, real gain, real beta,
                                    real gbw, real slew);
    real step = (1.0 - alpha) * x + change / (1.0 + 1.0 / (gain * beta)) - x;
    return x + step - settling_error(step, 1.0 / (2.0 * PI * beta * gbw), slew);
  endfunction

  // ONE CYCLE
  always @(posedge clk) begin
    logic [6:0] bits;
    real u, ktc_draw, ota_draw, vinp, vinn;
    real int1_high_p, int1_high_n, int2_high_p, int2_high_n;
    real moved_p, moved_n, change1, change2;

    if (!loaded) $fatal(1, "ricta_model: clock edge before the parameters were read");

    // quantizer
    for (int k = 0; k < UNITS; k++) bits[k] = x2_state > trip[k];
    q <= bits;

    // input with noise
    normal_pair(ktc_draw, ota_draw);
    u = (test ? 0.0 : vin) + $sqrt(OSR) * (ktc_uvrms * ktc_draw + ota_uvrms * ota_draw) * 1e-6;
    vinp = vcm + u / 2.0;
    vinn = vcm - u / 2.0;

    // units whose bit is set, VREFP on side p and VREFN on side n
    int1_high_p = 0.0;
    int1_high_n = 0.0;
    int2_high_p = 0.0;
    int2_high_n = 0.0;
    for (int k = 0; k < UNITS; k++)
      if (bits[k]) begin
        int1_high_p += int1_unit_p[k];
        int1_high_n += int1_unit_n[k];
        int2_high_p += int2_unit_p[k];
        int2_high_n += int2_unit_n[k];
      end

    // int1, units from the input to the references
    moved_p = int1_sum_p * shape(vinp - vcmi) - int1_high_p * at_vrefp - (int1_sum_p - int1_high_p) * at_vrefn;
    moved_n = int1_sum_n * shape(vinn - vcmi) - int1_high_n * at_vrefn - (int1_sum_n - int1_high_n) * at_vrefp;
    change1 = side_step(int1_ci_p, vcm + x1_state / 2.0, moved_p)
            - side_step(int1_ci_n, vcm - x1_state / 2.0, moved_n)
            + int1_resonator * x2_state;

    // int2, Cs2 from x1 to VCM and units from VCM to the references
    moved_p = int2_sampling_p * (shape(vcm + x1_state / 2.0 - vcmi) - at_vcm) + int2_sum_p * at_vcm
            - int2_high_p * at_vrefp - (int2_sum_p - int2_high_p) * at_vrefn;
    moved_n = int2_sampling_n * (shape(vcm - x1_state / 2.0 - vcmi) - at_vcm) + int2_sum_n * at_vcm
            - int2_high_n * at_vrefn - (int2_sum_n - int2_high_n) * at_vrefp;
    change2 = side_step(int2_ci_p, vcm + x2_state / 2.0, moved_p)
            - side_step(int2_ci_n, vcm - x2_state / 2.0, moved_n);

    // finite gain and settling
    x1_next = integrate(x1_state, change1, alpha1, ota1_gain, ota1_beta, ota1_gbw, ota1_slew);
    x2_next = integrate(x2_state, change2, alpha2, ota2_gain, ota2_beta, ota2_gbw, ota2_slew);
  end

  // The outputs move when P2 starts and hold the settled values until the next P2.
  always @(negedge clk) begin
    x1_state = x1_next;
    x2_state = x2_next;
    x1 = x1_state;
    x2 = x2_state;
  end

endmodule
