// Shared parameters and the laws that more than one block of the model uses
`timescale 1ps/1fs

package trock_model;

  localparam int MAX_POINTS = 64;

  // oscillator bank, band 0 the fastest
  localparam int BANDS = 16;
  localparam int BAND_BITS = $clog2(BANDS);

  // corner parameters, read once at time 0 by load_parameters
  bit loaded;
  string corner;
  real vdd_v, temp_c;

  int vco_points;
  real vco_vctrl_v [0:MAX_POINTS-1];
  real vco_band_hz [0:BANDS-1][0:MAX_POINTS-1];

  int div4_points;
  real div4_vctrl_v [0:MAX_POINTS-1];
  real div4_free_hz [0:31][0:MAX_POINTS-1];
  real div4_driven_min_hz, div4_driven_max_hz;

  real icp_up_a, icp_down_a;
  real lpf_r_ohm, lpf_c1_f, lpf_c2_f, vctrl_load_f;
  real force_v, force_ohm, force_c1_ohm;
  real pfd_reset_s, refdiv2_delay_s, c2c_delay_s, div8_delay_s;
  real vwin_hi_v, vwin_lo_v;

  // parameter file parsing

  localparam int SCALARS = 19;
  string scalar_names [0:SCALARS-1] = '{"vdd_v", "temp_c", "div4_driven_min_hz", "div4_driven_max_hz",
                                         "icp_up_a", "icp_down_a", "lpf_r_ohm", "lpf_c1_f", "lpf_c2_f",
                                         "vctrl_load_f", "force_v", "force_ohm", "force_c1_ohm",
                                         "pfd_reset_s", "refdiv2_delay_s", "c2c_delay_s", "div8_delay_s",
                                         "vwin_hi_v", "vwin_lo_v"};
  string words [0:MAX_POINTS];

  // |x|, since $abs is not a system function of IEEE 1800-2017
  function automatic real magnitude(input real x);
    return x < 0 ? -x : x;
  endfunction

  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
  endfunction

  // Splits a line into words, dropping everything from the first '#', and returns how many
  function automatic int split_words(input string line);
    int count = 0;
    int start = -1;
    byte character;
    for (int index = 0; index <= line.len(); index++) begin
      character = index < line.len() ? line[index] : " ";
      if (character == "#")
        character = " ";
      if (!is_space(character) && start < 0)
        start = index;
      if (is_space(character) && start >= 0) begin
        if (count > MAX_POINTS)
          return -1;
        words[count] = line.substr(start, index - 1);
        count++;
        start = -1;
      end
      if (index < line.len() && line[index] == "#")
        break;
    end
    return count;
  endfunction

  // Accepts only a plain decimal or exponent number, since atoreal reads garbage as 0
  function automatic bit is_number(input string word);
    int digits = 0;
    int points = 0;
    int index = 0;
    if (word.len() == 0)
      return 0;
    if (word[0] == "+" || word[0] == "-")
      index++;
    for (; index < word.len() && (word[index] >= "0" && word[index] <= "9" || word[index] == "."); index++)
      if (word[index] == ".")
        points++;
      else
        digits++;
    if (digits == 0 || points > 1)
      return 0;
    if (index < word.len() && (word[index] == "e" || word[index] == "E")) begin
      index++;
      if (index < word.len() && (word[index] == "+" || word[index] == "-"))
        index++;
      if (index >= word.len())
        return 0;
      for (; index < word.len(); index++)
        if (word[index] < "0" || word[index] > "9")
          return 0;
    end
    return index == word.len();
  endfunction

  task automatic load_parameters();
    string path, line, name, digits, word;
    real values [0:MAX_POINTS-1];
    real scalars [0:SCALARS-1];
    bit scalar_seen [0:SCALARS-1];
    bit band_seen [0:BANDS-1];
    bit code_seen [0:31];
    bit corner_seen;
    int file, count, line_number, band, code, found;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file given (+params=PATH)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);

    vco_points = 0;
    div4_points = 0;
    corner_seen = 0;
    foreach (scalar_seen[index])
      scalar_seen[index] = 0;
    foreach (band_seen[index])
      band_seen[index] = 0;
    foreach (code_seen[index])
      code_seen[index] = 0;
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      count = split_words(line);
      if (count < 0)
        $fatal(1, "%s:%0d: too many values", path, line_number);
      if (count == 0)
        continue;
      name = words[0];
      if (count < 2)
        $fatal(1, "%s:%0d: %s has no value", path, line_number, name);

      if (name == "corner") begin
        if (count != 2 || corner_seen)
          $fatal(1, "%s:%0d: corner must be given once, as one word", path, line_number);
        corner = words[1];
        corner_seen = 1;
        continue;
      end

      for (int index = 1; index < count; index++) begin
        if (!is_number(words[index]))
          $fatal(1, "%s:%0d: %s: '%s' is not a number", path, line_number, name, words[index]);
        word = words[index];
        values[index - 1] = word.atoreal();
      end
      count--;

      if (name == "vco_vctrl_v") begin
        if (vco_points > 0)
          $fatal(1, "%s:%0d: vco_vctrl_v is given twice", path, line_number);
        vco_points = count;
        for (int index = 0; index < count; index++)
          vco_vctrl_v[index] = values[index];
      end else if (name == "div4_vctrl_v") begin
        if (div4_points > 0)
          $fatal(1, "%s:%0d: div4_vctrl_v is given twice", path, line_number);
        div4_points = count;
        for (int index = 0; index < count; index++)
          div4_vctrl_v[index] = values[index];
      end else if (name.len() > 11 && name.substr(0, 7) == "vco_band") begin
        digits = name.substr(8, name.len() - 4);
        band = digits.atoi();
        if (name != $sformatf("vco_band%0d_hz", band) || band >= BANDS || band_seen[band])
          $fatal(1, "%s:%0d: unknown or repeated parameter %s", path, line_number, name);
        if (count != vco_points)
          $fatal(1, "%s:%0d: %s has %0d values for %0d control voltages (vco_vctrl_v must come first)",
                 path, line_number, name, count, vco_points);
        for (int index = 0; index < count; index++)
          vco_band_hz[band][index] = values[index];
        band_seen[band] = 1;
      end else if (name.len() > 17 && name.substr(0, 13) == "div4_free_code") begin
        digits = name.substr(14, name.len() - 4);
        code = digits.atoi();
        if (name != $sformatf("div4_free_code%0d_hz", code) || code > 31 || code_seen[code])
          $fatal(1, "%s:%0d: unknown or repeated parameter %s", path, line_number, name);
        if (count != div4_points)
          $fatal(1, "%s:%0d: %s has %0d values for %0d control voltages (div4_vctrl_v must come first)",
                 path, line_number, name, count, div4_points);
        for (int index = 0; index < count; index++)
          div4_free_hz[code][index] = values[index];
        code_seen[code] = 1;
      end else begin
        found = -1;
        foreach (scalar_names[index])
          if (scalar_names[index] == name)
            found = index;
        if (found < 0 || scalar_seen[found])
          $fatal(1, "%s:%0d: unknown or repeated parameter %s", path, line_number, name);
        if (count != 1)
          $fatal(1, "%s:%0d: %s takes one value", path, line_number, name);
        scalars[found] = values[0];
        scalar_seen[found] = 1;
      end
    end
    $fclose(file);

    // every parameter present
    if (!corner_seen || vco_points == 0 || div4_points == 0)
      $fatal(1, "%s: corner, vco_vctrl_v and div4_vctrl_v are required", path);
    foreach (band_seen[index])
      if (!band_seen[index])
        $fatal(1, "%s: parameter vco_band%0d_hz is missing", path, index);
    foreach (code_seen[index])
      if (!code_seen[index])
        $fatal(1, "%s: parameter div4_free_code%0d_hz is missing", path, index);
    foreach (scalar_seen[index])
      if (!scalar_seen[index])
        $fatal(1, "%s: parameter %s is missing", path, scalar_names[index]);

    vdd_v = scalars[0];
    temp_c = scalars[1];
    div4_driven_min_hz = scalars[2];
    div4_driven_max_hz = scalars[3];
    icp_up_a = scalars[4];
    icp_down_a = scalars[5];
    lpf_r_ohm = scalars[6];
    lpf_c1_f = scalars[7];
    lpf_c2_f = scalars[8];
    vctrl_load_f = scalars[9];
    force_v = scalars[10];
    force_ohm = scalars[11];
    force_c1_ohm = scalars[12];
    pfd_reset_s = scalars[13];
    refdiv2_delay_s = scalars[14];
    c2c_delay_s = scalars[15];
    div8_delay_s = scalars[16];
    vwin_hi_v = scalars[17];
    vwin_lo_v = scalars[18];

    // ranges
    if (vco_points < 5)
      $fatal(1, "%s: vco_vctrl_v needs 5 control voltages at least", path);
    if (div4_points < 3)
      $fatal(1, "%s: div4_vctrl_v needs 3 control voltages at least", path);
    for (int index = 1; index < vco_points; index++)
      if (vco_vctrl_v[index] <= vco_vctrl_v[index - 1])
        $fatal(1, "%s: vco_vctrl_v does not ascend", path);
    for (int index = 1; index < div4_points; index++)
      if (div4_vctrl_v[index] <= div4_vctrl_v[index - 1])
        $fatal(1, "%s: div4_vctrl_v does not ascend", path);
    if (vdd_v <= 0 || lpf_r_ohm <= 0 || lpf_c1_f <= 0 || lpf_c2_f + vctrl_load_f <= 0)
      $fatal(1, "%s: supply, filter resistor and capacitors must be positive", path);
    if (force_ohm <= 0 || force_c1_ohm <= 0)
      $fatal(1, "%s: the force legs' resistances must be positive", path);
    if (icp_up_a < 0 || icp_down_a < 0 || pfd_reset_s < 0 || refdiv2_delay_s < 0 || c2c_delay_s < 0 || div8_delay_s < 0)
      $fatal(1, "%s: pump currents and delays must not be negative", path);
    if (div4_driven_min_hz >= div4_driven_max_hz || vwin_lo_v >= vwin_hi_v)
      $fatal(1, "%s: divider range or window is empty", path);
    prepare_filter();
    prepare_force();
    loaded = 1;
  endtask

  // tables
  // Both are linear in vctrl between their points and extended along the end segments.

  function automatic int vco_segment(input real vctrl);
    int segment = 0;
    while (segment < vco_points - 2 && vctrl > vco_vctrl_v[segment + 1])
      segment++;
    return segment;
  endfunction

  task automatic oscillator_point(input int band, input real vctrl, output real hertz, output real gain);
    int segment = vco_segment(vctrl);
    gain = (vco_band_hz[band][segment + 1] - vco_band_hz[band][segment]) / (vco_vctrl_v[segment + 1] - vco_vctrl_v[segment]);
    hertz = vco_band_hz[band][segment] + gain * (vctrl - vco_vctrl_v[segment]);
    if (hertz <= 0) begin
      hertz = 0;
      gain = 0;
    end
  endtask

  function automatic int div4_segment(input real vctrl);
    int segment = 0;
    while (segment < div4_points - 2 && vctrl > div4_vctrl_v[segment + 1])
      segment++;
    return segment;
  endfunction

  // A segment with a silent end (table entry 0) stays silent all along, since the ring gives no count there.
  task automatic free_running_point(input int code, input real vctrl, output real hertz, output real gain);
    int segment = div4_segment(vctrl);
    hertz = 0;
    gain = 0;
    if (div4_free_hz[code][segment] > 0 && div4_free_hz[code][segment + 1] > 0) begin
      gain = (div4_free_hz[code][segment + 1] - div4_free_hz[code][segment]) / (div4_vctrl_v[segment + 1] - div4_vctrl_v[segment]);
      hertz = div4_free_hz[code][segment] + gain * (vctrl - div4_vctrl_v[segment]);
      if (hertz <= 0) begin
        hertz = 0;
        gain = 0;
      end
    end
  endtask

  // filter law
  // The pump drives vctrl, which carries C2 and its own load, and R joins it to node1 on C1. With a
  // constant current the mean voltage ramps and the difference settles with tau = R*C1*Cv/(C1 + Cv).

  real filter_cv, filter_total, filter_tau;

  task automatic prepare_filter();
    filter_cv = lpf_c2_f + vctrl_load_f;
    filter_total = lpf_c1_f + filter_cv;
    filter_tau = lpf_r_ohm * lpf_c1_f * filter_cv / filter_total;
  endtask

  // State and integral of vctrl after the next seconds along the same trajectory, with one exponential
  task automatic filter_step(input real vctrl, input real node1, input real amps, input real seconds,
                             output real vctrl_after, output real node1_after, output real integral);
    real mean = (lpf_c1_f * node1 + filter_cv * vctrl) / filter_total;
    real settled = amps * filter_tau / filter_cv;
    real decay = $exp(-seconds / filter_tau);
    real difference = settled + (vctrl - node1 - settled) * decay;
    real mean_after = mean + amps * seconds / filter_total;
    vctrl_after = mean_after + lpf_c1_f / filter_total * difference;
    node1_after = mean_after - filter_cv / filter_total * difference;
    integral = mean * seconds + amps * seconds * seconds / (2 * filter_total)
               + lpf_c1_f / filter_total * (settled * seconds + (vctrl - node1 - settled) * filter_tau * (1 - decay));
  endtask

  // force law
  // While force is high the pump is off, and each node is pulled to force_v through its own leg:
  //   Cv dv/dt = (force_v - v) / force_ohm    + (n - v) / R
  //   C1 dn/dt = (force_v - n) / force_c1_ohm + (v - n) / R
  // The deviations x = v - force_v and y = n - force_v follow d[x y]/dt = A [x y] with
  //   A = [force_vv force_vn; force_nv force_nn],
  // and exp(A t) = (exp(slow t) (A - fast I) - exp(fast t) (A - slow I)) / (slow - fast), where fast
  // and slow are A's two eigenvalues (both negative and always distinct).

  real force_vv, force_vn, force_nv, force_nn, force_fast, force_slow;

  task automatic prepare_force();
    real root;
    force_vv = -(1 / force_ohm + 1 / lpf_r_ohm) / filter_cv;
    force_vn = 1 / (lpf_r_ohm * filter_cv);
    force_nv = 1 / (lpf_r_ohm * lpf_c1_f);
    force_nn = -(1 / force_c1_ohm + 1 / lpf_r_ohm) / lpf_c1_f;
    root = $sqrt((force_vv - force_nn) * (force_vv - force_nn) + 4 * force_vn * force_nv);
    force_fast = (force_vv + force_nn - root) / 2;
    force_slow = (force_vv + force_nn + root) / 2;
  endtask

  // State and integral of vctrl after the next seconds with force high
  task automatic force_step(input real vctrl, input real node1, input real seconds,
                            output real vctrl_after, output real node1_after, output real integral);
    real x = vctrl - force_v;
    real y = node1 - force_v;
    real split = force_slow - force_fast;

    // the two modes' shares of x and y, (A - fast I) [x y] and (A - slow I) [x y]
    real slow_x = (force_vv - force_fast) * x + force_vn * y;
    real slow_y = force_nv * x + (force_nn - force_fast) * y;
    real fast_x = (force_vv - force_slow) * x + force_vn * y;
    real fast_y = force_nv * x + (force_nn - force_slow) * y;

    real slow_decay = $exp(force_slow * seconds);
    real fast_decay = $exp(force_fast * seconds);
    vctrl_after = force_v + (slow_decay * slow_x - fast_decay * fast_x) / split;
    node1_after = force_v + (slow_decay * slow_y - fast_decay * fast_y) / split;
    integral = force_v * seconds
               + ((slow_decay - 1) / force_slow * slow_x - (fast_decay - 1) / force_fast * fast_x) / split;
  endtask

endpackage
