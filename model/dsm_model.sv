// docsdm real-number model

module dsm_model (
  input  logic clk,
  input  logic run,
  input  real  x,
  output logic bs,
  output real  y1,
  output real  y2
);
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real OSR = 128.0;
  localparam int  TABLE_SIZE = 64;
  localparam real NO_CLIPPING = 1.0e9;

  // design values
  // A parameter file may leave out any name and keep its value here, except
  // the four OTA noise figures, which it must give when +noise=1. Without a
  // file the noise figures are the noise budget's: OTA1 9 uV thermal and 9 uV
  // 1/f, and none for OTA2, which the budget leaves out.
  string corner = "design";
  real temp_c = 85.0;
  real a1 = 1.0 / 5.0;
  real b1 = 1.0 / 5.0;
  real a2 = 5.0 / 7.0;
  real b2 = 2.0 / 7.0;
  int  gain_points = 0;
  real gain_v [TABLE_SIZE];
  real gain_db [TABLE_SIZE];
  bit  ota2_ideal = 1;
  real ota2_a0_db = 0.0;
  real ota1_swing_v = NO_CLIPPING;
  real ota2_swing_v = NO_CLIPPING;
  real int1_tau_ns = 0.0;
  real int1_slew_vpns = 0.0;
  real t_phase_ns = 190.0;
  real cmp_offset_mv = 0.0;
  real cmp_hysteresis_mv = 0.0;
  real ota1_thermal_uv = 9.0;
  real ota1_flicker_uv = 9.0;
  real ota2_thermal_uv = 0.0;
  real ota2_flicker_uv = 0.0;
  real cs1_f = 1.0e-12;
  real vref_v = 0.5;

  // run options
  bit noise_on = 0;
  integer seed = 1;
  integer white_seed;

  // last decision, none while RUN is low: the latch's clock is held low then
  real v_last = 0.0;

  // int1's gain factor at y1 = 0, where coef measures a1 and b1
  real g0 = 1.0;

  // noise sources
  real white1_sigma = 0.0;
  real white2_sigma = 0.0;
  real flicker1_rms = 0.0;
  real flicker2_rms = 0.0;
  integer flicker1_seed, flicker2_seed;
  real flicker1, flicker2;
  logic flicker_enable;

  assign flicker_enable = run && noise_on;

  dsm_flicker ota1_flicker (.clk(clk), .enable(flicker_enable), .rms(flicker1_rms), .seed(flicker1_seed), .n(flicker1));
  dsm_flicker ota2_flicker (.clk(clk), .enable(flicker_enable), .rms(flicker2_rms), .seed(flicker2_seed), .n(flicker2));

  // parameter file
  function automatic bit is_number(input string token);
    real value;
    string rest;
    return $sscanf(token, "%f%s", value, rest) == 1;
  endfunction

  function automatic real number(input string token);
    real value;
    value = 0.0;
    void'($sscanf(token, "%f", value));
    return value;
  endfunction

  task automatic read_params(input string path);
    integer fd, count, line_no, i;
    string line, name, first, second, extra;
    real value, value2;
    bit seen_ota1_thermal, seen_ota1_flicker, seen_ota2_thermal, seen_ota2_flicker;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dsm_model: cannot open parameter file %s", path);
    line_no = 0;
    while ($fgets(line, fd)) begin
      line_no++;

      // drop the comment
      for (i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end

      name = "";
      first = "";
      second = "";
      extra = "";
      count = $sscanf(line, "%s %s %s %s", name, first, second, extra);
      if (count <= 0) continue;
      if (count == 1) $fatal(1, "dsm_model: %s:%0d: %s has no value", path, line_no, name);

      // table line: output level and local gain
      if (name == "ota1_gain") begin
        if (count != 3 || !is_number(first) || !is_number(second))
          $fatal(1, "dsm_model: %s:%0d: ota1_gain needs a level in V and a gain in dB", path, line_no);
        value = number(first);
        value2 = number(second);
        if (gain_points == TABLE_SIZE) $fatal(1, "dsm_model: %s: more than %0d ota1_gain lines", path, TABLE_SIZE);
        if (gain_points > 0 && value <= gain_v[gain_points - 1])
          $fatal(1, "dsm_model: %s:%0d: ota1_gain levels must rise", path, line_no);
        if (value2 <= 0.0) $fatal(1, "dsm_model: %s:%0d: ota1_gain must be above 0 dB", path, line_no);
        gain_v[gain_points] = value;
        gain_db[gain_points] = value2;
        gain_points++;
        continue;
      end

      if (count != 2) $fatal(1, "dsm_model: %s:%0d: %s takes one value", path, line_no, name);
      if (name == "corner") begin
        corner = first;
        continue;
      end
      if (!is_number(first))
        $fatal(1, "dsm_model: %s:%0d: %s: '%s' is not a number", path, line_no, name, first);
      value = number(first);

      // Compare names in an if chain: Icarus mis-compares strings in a case.
      if (name == "temp_c") temp_c = value;
      else if (name == "a1") a1 = value;
      else if (name == "b1") b1 = value;
      else if (name == "a2") a2 = value;
      else if (name == "b2") b2 = value;
      else if (name == "ota2_a0_db") begin ota2_a0_db = value; ota2_ideal = 0; end
      else if (name == "ota1_swing_v") ota1_swing_v = value;
      else if (name == "ota2_swing_v") ota2_swing_v = value;
      else if (name == "int1_tau_ns") int1_tau_ns = value;
      else if (name == "int1_slew_vpns") int1_slew_vpns = value;
      else if (name == "t_phase_ns") t_phase_ns = value;
      else if (name == "cmp_offset_mv") cmp_offset_mv = value;
      else if (name == "cmp_hysteresis_mv") cmp_hysteresis_mv = value;
      else if (name == "ota1_thermal_uv") begin ota1_thermal_uv = value; seen_ota1_thermal = 1; end
      else if (name == "ota1_flicker_uv") begin ota1_flicker_uv = value; seen_ota1_flicker = 1; end
      else if (name == "ota2_thermal_uv") begin ota2_thermal_uv = value; seen_ota2_thermal = 1; end
      else if (name == "ota2_flicker_uv") begin ota2_flicker_uv = value; seen_ota2_flicker = 1; end
      else if (name == "cs1_f") cs1_f = value;
      else if (name == "vref_v") vref_v = value;
      else $fatal(1, "dsm_model: %s:%0d: unknown name %s", path, line_no, name);
    end
    $fclose(fd);

    // check what the loop needs
    if (noise_on && !(seen_ota1_thermal && seen_ota1_flicker && seen_ota2_thermal && seen_ota2_flicker))
      $fatal(1, "dsm_model: %s: +noise=1 needs ota1_thermal_uv, ota1_flicker_uv, ota2_thermal_uv and ota2_flicker_uv", path);
    if (a1 <= 0.0 || b1 <= 0.0 || a2 <= 0.0 || b2 <= 0.0) $fatal(1, "dsm_model: %s: a coefficient is not positive", path);
    if (ota1_swing_v <= 0.0 || ota2_swing_v <= 0.0) $fatal(1, "dsm_model: %s: a swing is not positive", path);
    if (int1_tau_ns < 0.0 || int1_slew_vpns < 0.0 || t_phase_ns <= 0.0) $fatal(1, "dsm_model: %s: a settling figure is negative", path);
    if (cs1_f <= 0.0 || vref_v <= 0.0) $fatal(1, "dsm_model: %s: cs1_f and vref_v must be positive", path);
    if (ota1_thermal_uv < 0.0 || ota1_flicker_uv < 0.0 || ota2_thermal_uv < 0.0 || ota2_flicker_uv < 0.0)
      $fatal(1, "dsm_model: %s: a noise figure is negative", path);
  endtask

  initial begin
    string path;
    integer noise_arg;

    if ($value$plusargs("noise=%d", noise_arg)) noise_on = (noise_arg != 0);
    void'($value$plusargs("seed=%d", seed));
    if ($value$plusargs("params=%s", path)) read_params(path);

    // seed each source apart
    white_seed = seed;
    flicker1_seed = seed + 7919;
    flicker2_seed = seed + 15838;

    // per-sample noise at each integrator's input
    // kT/C of Cs1 in both phases on both sides: 4kT/Cs1 differential a sample.
    // The OTA thermal figures are in band already, so a sample carries OSR times.
    white1_sigma = $sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) / cs1_f + OSR * (ota1_thermal_uv * 1.0e-6) ** 2);
    white2_sigma = $sqrt(OSR) * ota2_thermal_uv * 1.0e-6;
    flicker1_rms = ota1_flicker_uv * 1.0e-6;
    flicker2_rms = ota2_flicker_uv * 1.0e-6;

    if (gain_points > 0) g0 = 1.0 / (1.0 + (1.0 + a1) / ota1_gain(0.0));
  end

  // OTA1 gain at an output level, from the ota1_gain table
  // Interpolate in dB and hold the end values beyond the table. A table of
  // non-negative levels only is read at |y|.
  function automatic real ota1_gain(input real y);
    real level, fraction;
    int k;
    level = (gain_v[0] >= 0.0) ? ((y < 0.0) ? -y : y) : y;
    if (gain_points == 1 || level <= gain_v[0]) return 10.0 ** (gain_db[0] / 20.0);
    if (level >= gain_v[gain_points - 1]) return 10.0 ** (gain_db[gain_points - 1] / 20.0);
    k = 0;
    while (level > gain_v[k + 1]) k++;
    fraction = (level - gain_v[k]) / (gain_v[k + 1] - gain_v[k]);
    return 10.0 ** ((gain_db[k] + fraction * (gain_db[k + 1] - gain_db[k])) / 20.0);
  endfunction

  // Error left after a phase of settling, signed as the step
  // Slew while the step's linear rate step/tau exceeds the slew rate, down to
  // slew*tau left, then settle exponentially.
  function automatic real settling_error(input real step, input real tau, input real slew, input real t);
    real size, left, slew_time;
    if (tau <= 0.0) return 0.0;
    size = (step < 0.0) ? -step : step;
    if (slew > 0.0 && size > slew * tau) begin
      slew_time = (size - slew * tau) / slew;
      if (t <= slew_time) left = size - slew * t;
      else left = slew * tau * $exp(-(t - slew_time) / tau);
    end else
      left = size * $exp(-t / tau);
    return (step < 0.0) ? -left : left;
  endfunction

  function automatic real clip(input real y, input real limit);
    if (y > limit) return limit;
    if (y < -limit) return -limit;
    return y;
  endfunction

  // one modulator cycle
  // Stray-insensitive SC integrator with an OTA of finite gain A, sampling
  // capacitors summing to a*Ci on the summing node:
  //   y[n+1] = p*y[n] + g*(charge in units of Ci),
  //   p = (1 + 1/A) / (1 + (1 + a)/A),  g = 1 / (1 + (1 + a)/A),
  // from charge conservation at the summing node (P. E. Allen and D. R. Holberg,
  // CMOS Analog Circuit Design, section 9.3, Switched Capacitor Integrators,
  // on the op amp's finite gain). a1, b1, a2 and b2 are coef's steps on
  // transistors, which hold g already: apply the leak p, and of g only its
  // change from y1 = 0 (g/g0), where coef's int1 works.
  always @(posedge clk) begin
    real v, gain, p, g, a, step, target, y1_sample, y1_next, y2_next, n1, n2;

    if (!run) begin
      y1 <= 0.0;
      y2 <= 0.0;
      bs <= 1'b0;
      v_last = 0.0;
    end else begin
      // decide on y2[n]
      // Q rises above the trip point that cmp_ofs measures (INP - INN at the
      // flip), offset plus or minus half the hysteresis: the rising ramp's
      // trip follows a -1, the falling ramp's a +1.
      v = (y2 > (cmp_offset_mv - 0.5 * cmp_hysteresis_mv * v_last) * 1.0e-3) ? 1.0 : -1.0;
      v_last = v;

      // draw this cycle's noise
      n1 = 0.0;
      n2 = 0.0;
      if (noise_on) begin
        n1 = white1_sigma * $dist_normal(white_seed, 0, 1000000) * 1.0e-6 + flicker1;
        n2 = white2_sigma * $dist_normal(white_seed, 0, 1000000) * 1.0e-6 + flicker2;
      end

      // phase 1: int2 samples y1 while Cs2 loads int1
      // Take the load as a step of the whole y1 from zero, an upper bound.
      y1_sample = y1 - settling_error(y1, int1_tau_ns, int1_slew_vpns, t_phase_ns);

      // phase 2: int1, gain read at the present y1
      // Cs1 is the input and the feedback capacitor, so a = a1.
      p = 1.0;
      g = 1.0;
      if (gain_points > 0) begin
        gain = ota1_gain(y1);
        a = a1;
        p = (1.0 + 1.0 / gain) / (1.0 + (1.0 + a) / gain);
        g = 1.0 / (1.0 + (1.0 + a) / gain);
      end
      target = p * y1 + g / g0 * (a1 * (x + n1) - b1 * v * vref_v);
      step = target - y1;
      y1_next = clip(target - settling_error(step, int1_tau_ns, int1_slew_vpns, t_phase_ns), ota1_swing_v);

      // phase 2: int2, feedback factor from Cs2 and Cd2, one gain at every level
      p = 1.0;
      if (!ota2_ideal) begin
        gain = 10.0 ** (ota2_a0_db / 20.0);
        a = a2 + b2;
        p = (1.0 + 1.0 / gain) / (1.0 + (1.0 + a) / gain);
      end
      y2_next = clip(p * y2 + a2 * (y1_sample + n2) - b2 * v * vref_v, ota2_swing_v);

      y1 <= y1_next;
      y2 <= y2_next;
      bs <= (v > 0.0);
    end
  end
endmodule

// 1/f noise source
// Sum of one-pole filtered white sequences of equal variance with corners a
// decade apart from 1 Hz to 100 kHz: the sum's density falls as 1/f between
// them, within 0.5 dB. A section below 10 kHz is updated every M cycles and
// held, with M the largest power of two that keeps its update rate fs/M above
// 1000 times its corner, so the hold moves its power by about 0.1 %. Each
// section is scaled by its power over 10 Hz-10 kHz at its own update rate, so
// the sum's power there is rms^2. It updates on the falling edge, so its value
// is settled when the model reads it on the rising edge.
module dsm_flicker (
  input  logic   clk,
  input  logic   enable,
  input  real    rms,
  input  integer seed,
  output real    n
);
  localparam int  SECTIONS = 6;
  localparam real FS = 2.56e6;
  localparam real BAND_LOW = 10.0;
  localparam real BAND_HIGH = 10.0e3;
  localparam real PI = 3.14159265358979323846;

  real pole [SECTIONS];
  real drive [SECTIONS];
  real state [SECTIONS];
  int  period [SECTIONS];
  real sigma;
  real total;
  int  count;
  integer seed_state;
  bit ready = 0;

  initial n = 0.0;

  // Power of a unit-variance section at rate f_update between the band edges
  // (the upper one capped at f_update/2):
  //   (2/pi) * [atan(K tan(pi f2/f_update)) - atan(K tan(pi f1/f_update))],  K = (1 + pole)/(1 - pole)
  function automatic real band_fraction(input real pole_k, input real f_update);
    real ratio, upper;
    ratio = (1.0 + pole_k) / (1.0 - pole_k);
    if (BAND_HIGH >= f_update / 2.0) upper = PI / 2.0;
    else upper = $atan(ratio * $tan(PI * BAND_HIGH / f_update));
    return 2.0 / PI * (upper - $atan(ratio * $tan(PI * BAND_LOW / f_update)));
  endfunction

  always @(negedge clk) begin
    real corner_hz, fraction, next;
    int k;

    if (!enable || rms <= 0.0) begin
      ready = 0;
      n = 0.0;
    end else begin
      if (!ready) begin
        // set the sections and start each from its stationary spread
        seed_state = seed;
        fraction = 0.0;
        for (k = 0; k < SECTIONS; k++) begin
          corner_hz = 10.0 ** k;
          period[k] = 1;
          while (FS / (2 * period[k]) >= 1000.0 * corner_hz) period[k] *= 2;
          pole[k] = $exp(-2.0 * PI * corner_hz * period[k] / FS);
          fraction += band_fraction(pole[k], FS / period[k]);
        end
        sigma = rms / $sqrt(fraction);
        total = 0.0;
        for (k = 0; k < SECTIONS; k++) begin
          drive[k] = sigma * $sqrt(1.0 - pole[k] * pole[k]);
          state[k] = sigma * $dist_normal(seed_state, 0, 1000000) * 1.0e-6;
          total += state[k];
        end
        count = 0;
        ready = 1;
      end else begin
        // update the sections whose period divides the count, fastest first
        count++;
        k = SECTIONS - 1;
        while (k >= 0 && count % period[k] == 0) begin
          next = pole[k] * state[k] + drive[k] * $dist_normal(seed_state, 0, 1000000) * 1.0e-6;
          total += next - state[k];
          state[k] = next;
          k--;
        end
      end
      n = total;
    end
  end
endmodule
