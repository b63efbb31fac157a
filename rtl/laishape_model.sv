`timescale 1ns/1ps

module laishape_model #(
  parameter real STEP_NS = 0.05
) (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] code,
  output logic       cal_done,
  output logic       cal_fault
);

  localparam real STEP = STEP_NS * 1e-9;

  // block parameters, from the file named by +params
  real preamp_base, preamp_low, preamp_high;
  real preamp_rf [16];
  real preamp_cf [16];
  real preamp_rise [16];
  real calinj_current;
  real shaper_gain [16];
  real shaper_w0 [16];
  real shaper_q [16];
  real lg_base, lg_low, lg_high;
  real gain_dc, gain_zero, gain_pole, gain_pole2;
  real hg_base, hg_low, hg_high;
  real blh_rate, blh_fall_limit, blh_rise_limit, blh_filter;
  real comp_step_rise, comp_step_fall, comp_delay_rise, comp_delay_fall;

  // outputs and signal states, in volts
  real pre, lg, hg;
  real preamp_out, preamp_slope;
  real shaper_out, shaper_slope;
  real gain_lag, gain_out;
  real blh_amp, vplus;
  real sampled;
  logic comp_raw;
  logic comp;
  logic cal_en, sample;
  logic loaded;

  cal_ctrl control (
    .clk       (clk),
    .rst_n     (rst_n),
    .comp      (comp),
    .code      (code),
    .cal_en    (cal_en),
    .sample    (sample),
    .cal_done  (cal_done),
    .cal_fault (cal_fault)
  );

  // code 8 stands in until the logic's first reset
  function automatic int active_code();
    return (^code === 1'bx) ? 8 : code;
  endfunction

  // test charge at the preamplifier input
  task automatic inject(input real charge_fc);
    int c;
    wait (loaded);
    c = active_code();
    preamp_slope -= charge_fc * 1e-15 / (preamp_cf[c] * preamp_rise[c]);
  endtask

  function automatic real clamp(input real value, input real low, input real high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // x'' + damping x' + w0sq x = w0sq target over one step, by Heun's method
  task automatic second_order(inout real x, inout real slope, input real w0sq, input real damping, input real target);
    real acceleration, x_end, slope_end;
    acceleration = w0sq * (target - x) - damping * slope;
    x_end = x + STEP * slope;
    slope_end = slope + STEP * acceleration;
    x += STEP * (slope + slope_end) / 2.0;
    slope += STEP * (acceleration + w0sq * (target - x_end) - damping * slope_end) / 2.0;
  endtask

  // first-order lag over one step, exact for an input held over the step
  function automatic real first_order(input real y, input real tau, input real target);
    return target + (y - target) * $exp(-STEP / tau);
  endfunction

  // parameter file
  localparam int SCALARS = 22;
  localparam int STEMS = 6;
  string scalar_names [SCALARS] = '{
    "preamp_base", "preamp_low", "preamp_high", "calinj_current",
    "lg_base", "lg_low", "lg_high",
    "gain_dc", "gain_zero", "gain_pole", "gain_pole2",
    "hg_base", "hg_low", "hg_high",
    "blh_rate", "blh_fall_limit", "blh_rise_limit", "blh_filter",
    "comp_step_rise", "comp_step_fall", "comp_delay_rise", "comp_delay_fall"
  };
  string stem_names [STEMS] = '{
    "preamp_rf", "preamp_cf", "preamp_rise", "shaper_gain", "shaper_w0", "shaper_q"
  };
  real scalar_values [SCALARS];
  bit  scalar_given [SCALARS];
  real coded_values [STEMS][16];
  bit  coded_given [STEMS][16];

  function automatic int scalar_index(input string name);
    for (int i = 0; i < SCALARS; i++)
      if (name == scalar_names[i]) return i;
    return -1;
  endfunction

  // name_N with N a code, or -1
  function automatic int coded_index(input string name, input string stem);
    string digits;
    if (name.len() < stem.len() + 2 || name.len() > stem.len() + 3) return -1;
    if (name.substr(0, stem.len()) != {stem, "_"}) return -1;
    digits = name.substr(stem.len() + 1, name.len() - 1);
    for (int i = 0; i < digits.len(); i++)
      if (digits[i] < "0" || digits[i] > "9") return -1;
    if (digits.len() == 2 && digits[0] == "0") return -1;
    return (digits.atoi() < 16) ? digits.atoi() : -1;
  endfunction

  task automatic load(input string path);
    int file, line_number, fields, index, code_index;
    string line, name, extra;
    real value;
    bit found;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "laishape_model: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" || line[i] == 8'd10 || line[i] == 8'd13) begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (name == "") continue;
      if (fields != 2)
        $fatal(1, "laishape_model: %s line %0d is not 'name value': %s", path, line_number, line);

      found = 0;
      index = scalar_index(name);
      if (index >= 0) begin
        if (scalar_given[index]) $fatal(1, "laishape_model: %s gives %s twice", path, name);
        scalar_values[index] = value;
        scalar_given[index] = 1;
        found = 1;
      end
      for (int stem = 0; stem < STEMS && !found; stem++) begin
        code_index = coded_index(name, stem_names[stem]);
        if (code_index >= 0) begin
          if (coded_given[stem][code_index]) $fatal(1, "laishape_model: %s gives %s twice", path, name);
          coded_values[stem][code_index] = value;
          coded_given[stem][code_index] = 1;
          found = 1;
        end
      end
      if (!found) $fatal(1, "laishape_model: %s line %0d has the unknown name %s", path, line_number, name);
    end
    $fclose(file);

    for (int i = 0; i < SCALARS; i++)
      if (!scalar_given[i]) $fatal(1, "laishape_model: %s lacks %s", path, scalar_names[i]);
    for (int stem = 0; stem < STEMS; stem++)
      for (int c = 0; c < 16; c++)
        if (!coded_given[stem][c]) $fatal(1, "laishape_model: %s lacks %s_%0d", path, stem_names[stem], c);
  endtask

  function automatic real scalar(input string name);
    return scalar_values[scalar_index(name)];
  endfunction

  function automatic void positive(input string name, input real value);
    if (!(value > 0.0)) $fatal(1, "laishape_model: %s must be positive, not %g", name, value);
  endfunction

  initial begin
    string path;
    loaded = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "laishape_model: no +params=PATH given");
    load(path);

    preamp_base = scalar("preamp_base");
    preamp_low = scalar("preamp_low");
    preamp_high = scalar("preamp_high");
    calinj_current = scalar("calinj_current");
    lg_base = scalar("lg_base");
    lg_low = scalar("lg_low");
    lg_high = scalar("lg_high");
    gain_dc = scalar("gain_dc");
    gain_zero = scalar("gain_zero");
    gain_pole = scalar("gain_pole");
    gain_pole2 = scalar("gain_pole2");
    hg_base = scalar("hg_base");
    hg_low = scalar("hg_low");
    hg_high = scalar("hg_high");
    blh_rate = scalar("blh_rate");
    blh_fall_limit = scalar("blh_fall_limit");
    blh_rise_limit = scalar("blh_rise_limit");
    blh_filter = scalar("blh_filter");
    comp_step_rise = scalar("comp_step_rise");
    comp_step_fall = scalar("comp_step_fall");
    comp_delay_rise = scalar("comp_delay_rise");
    comp_delay_fall = scalar("comp_delay_fall");
    for (int c = 0; c < 16; c++) begin
      preamp_rf[c] = coded_values[0][c];
      preamp_cf[c] = coded_values[1][c];
      preamp_rise[c] = coded_values[2][c];
      shaper_gain[c] = coded_values[3][c];
      shaper_w0[c] = coded_values[4][c];
      shaper_q[c] = coded_values[5][c];
      positive($sformatf("preamp_rf_%0d", c), preamp_rf[c]);
      positive($sformatf("preamp_cf_%0d", c), preamp_cf[c]);
      positive($sformatf("preamp_rise_%0d", c), preamp_rise[c]);
      positive($sformatf("shaper_gain_%0d", c), shaper_gain[c]);
      positive($sformatf("shaper_w0_%0d", c), shaper_w0[c]);
      positive($sformatf("shaper_q_%0d", c), shaper_q[c]);
    end
    positive("gain_pole", gain_pole);
    positive("gain_pole2", gain_pole2);
    positive("blh_filter", blh_filter);
    positive("blh_rate", blh_rate);
    positive("blh_fall_limit", blh_fall_limit);
    positive("blh_rise_limit", blh_rise_limit);
    if (comp_delay_rise < 0.0 || comp_delay_fall < 0.0) $fatal(1, "laishape_model: a comparator delay is negative");
    if (!(preamp_low < preamp_base && preamp_base < preamp_high)) $fatal(1, "laishape_model: preamp_base lies outside its range");
    if (!(lg_low < lg_base && lg_base < lg_high)) $fatal(1, "laishape_model: lg_base lies outside its range");
    if (!(hg_low < hg_base && hg_base < hg_high)) $fatal(1, "laishape_model: hg_base lies outside its range");

    preamp_out = 0.0;
    preamp_slope = 0.0;
    shaper_out = 0.0;
    shaper_slope = 0.0;
    gain_lag = 0.0;
    gain_out = 0.0;
    blh_amp = 0.0;
    vplus = 0.0;
    pre = preamp_base;
    lg = lg_base;
    hg = hg_base;
    sampled = hg_base;
    comp_raw = 0;
    comp = 0;
    loaded = 1;
  end

  // continuous-time sections, one explicit step every STEP_NS, states as deviations from the operating point
  initial begin
    real input_current, shaper_input, gain_input, gain_lead, error, slope;
    int c;
    wait (loaded);
    forever begin
      #(STEP_NS);
      c = active_code();

      // preamplifier: Z = Rf / (1 + s Rf Cf + s^2 Rf Cf rise), inverting
      input_current = (cal_en === 1'b1) ? calinj_current : 0.0;
      second_order(preamp_out, preamp_slope, 1.0 / (preamp_rf[c] * preamp_cf[c] * preamp_rise[c]),
                   1.0 / preamp_rise[c], -preamp_rf[c] * input_current);
      pre = clamp(preamp_base + preamp_out, preamp_low, preamp_high);

      // shaper: K w0^2 / (s^2 + s w0/Q + w0^2), inverting, with vplus at a gain of 1 + K
      shaper_input = -shaper_gain[c] * (pre - preamp_base) + (1.0 + shaper_gain[c]) * vplus;
      second_order(shaper_out, shaper_slope, shaper_w0[c] * shaper_w0[c], shaper_w0[c] / shaper_q[c], shaper_input);
      lg = clamp(lg_base + shaper_out, lg_low, lg_high);

      // gain stage: G (1 + s tz) / ((1 + s t1) (1 + s t2))
      gain_input = lg - lg_base;
      gain_lag = first_order(gain_lag, gain_pole, gain_input);
      gain_lead = gain_lag + gain_zero / gain_pole * (gain_input - gain_lag);
      gain_out = first_order(gain_out, gain_pole2, gain_lead);
      hg = clamp(hg_base + gain_dc * gain_out, hg_low, hg_high);

      // baseline holder: integrator with limited slopes, then its output filter onto vplus
      error = hg - hg_base;
      slope = clamp(-blh_rate * error, -blh_fall_limit, blh_rise_limit);
      blh_amp += STEP * slope;
      vplus = first_order(vplus, blh_filter, blh_amp);

      // comparator: tracks the baseline while sample is high, then compares against it plus the step
      if (sample === 1'b1) begin
        sampled = hg;
        comp_raw = 0;
      end else if (!comp_raw && hg > sampled + comp_step_rise) begin
        comp_raw = 1;
      end else if (comp_raw && hg < sampled + comp_step_fall) begin
        comp_raw = 0;
      end
    end
  end

  always @(posedge comp_raw) comp <= #(comp_delay_rise * 1e9) 1'b1;
  always @(negedge comp_raw) comp <= #(comp_delay_fall * 1e9) 1'b0;

endmodule
