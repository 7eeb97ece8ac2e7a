`timescale 1ns / 1ps

// Parameters of the slice model, read from a corner's parameter file at start
package slice_params;

  localparam int SAMPLES_PER_UI = 16;
  localparam int PULSE_UI_MAX   = 96;
  localparam int PULSE_MAX      = PULSE_UI_MAX * SAMPLES_PER_UI;

  // reference point of every temperature and supply coefficient
  localparam real TEMP_REF   = 25.0;
  localparam real SUPPLY_REF = 1.8;

  // Unit conductance g(T, V) = g0 (1 + t1 dT + t2 dT^2)(1 + s1 dV + s2 dV^2),
  // and the replica ratio S(T, V) in the same form.
  typedef struct {
    real base;
    real t1;
    real t2;
    real s1;
    real s2;
  } drift_t;

  string  corner = "";
  real    unit_time = 500e-12;

  // legs: pull-up at 3/4 VDD and pull-down at 1/4 VDD, the pad levels of a
  // 50 ohm side into a matched line
  drift_t leg_up;
  drift_t leg_down;

  // replica: array leg over replica unit, each at its own operating point
  drift_t replica_up_scale;
  drift_t replica_down_scale;
  real    replica_pair_mismatch = 0.0;
  real    rzq_ohm = 800.0;
  real    divider_error = 0.0;

  // calibration comparator
  real    comparator_offset = 0.0;
  real    comparator_trim_step = 3e-3;
  real    comparator_noise = 0.0;

  // ladder and scan samplers
  int     ladder_units = 304;
  int     ladder_middle = 78;
  int     ladder_top = 156;
  real    ladder_error = 0.0;
  real    ladder_time_constant = 0.0;
  real    sampler_upper_offset = 0.0;
  real    sampler_lower_offset = 0.0;
  real    sampler_noise = 0.0;
  int     scan_latency_words = 0;

  // line
  real    load_ohm = 100.0;
  real    channel_dc_ohm = 0.0;
  int     pulse_samples = 0;
  real    pulse_far [PULSE_MAX];
  real    pulse_pad [PULSE_MAX];

  // range in which the units were measured
  real    temp_min = -40.0;
  real    temp_max = 125.0;
  real    supply_min = 1.71;
  real    supply_max = 1.89;
  real    zout_min = 35.0;
  real    zout_max = 75.0;

  function automatic real drift(drift_t d, real temperature, real supply);
    real dt = temperature - TEMP_REF;
    real dv = supply - SUPPLY_REF;
    return d.base * (1.0 + d.t1 * dt + d.t2 * dt * dt) * (1.0 + d.s1 * dv + d.s2 * dv * dv);
  endfunction

  function automatic bit set_drift(inout drift_t d, string field, real value);
    case (field)
      "base": d.base = value;
      "t1":   d.t1 = value;
      "t2":   d.t2 = value;
      "s1":   d.s1 = value;
      "s2":   d.s2 = value;
      default: return 0;
    endcase
    return 1;
  endfunction

  // Lines are "name value" or "sample name index value", and # starts a
  // comment. An unknown name or a short pulse stops the run, so a garbled
  // file can never run on defaults.
  function automatic void load(string path);
    int    file;
    int    line_number = 0;
    int    fields;
    int    index;
    int    seen_far = 0;
    int    seen_pad = 0;
    int    required = 0;
    string line;
    string name;
    string array_name;
    string text;
    real   value;
    bit    known;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "slice_params: cannot open %s", path);

    while ($fgets(line, file) != 0) begin
      line_number++;
      fields = $sscanf(line, "%s", name);
      if (fields < 1 || name.len() == 0 || name.getc(0) == "#")
        continue;

      if (name == "sample") begin
        if ($sscanf(line, "%s %s %d %f", name, array_name, index, value) != 4)
          $fatal(1, "slice_params: %s:%0d: bad sample line", path, line_number);
        if (index < 0 || index >= PULSE_MAX)
          $fatal(1, "slice_params: %s:%0d: sample %0d out of range", path, line_number, index);
        if (array_name == "pulse_far") begin
          pulse_far[index] = value;
          seen_far++;
        end else if (array_name == "pulse_pad") begin
          pulse_pad[index] = value;
          seen_pad++;
        end else
          $fatal(1, "slice_params: %s:%0d: unknown array %s", path, line_number, array_name);
        continue;
      end

      if (name == "corner") begin
        if ($sscanf(line, "%s %s", name, text) != 2)
          $fatal(1, "slice_params: %s:%0d: corner without a name", path, line_number);
        corner = text;
        continue;
      end

      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "slice_params: %s:%0d: no value for %s", path, line_number, name);

      known = 1;
      case (name)
        "unit_time":             unit_time = value;
        "replica_pair_mismatch": replica_pair_mismatch = value;
        "rzq_ohm":               rzq_ohm = value;
        "divider_error":         divider_error = value;
        "comparator_offset":     comparator_offset = value;
        "comparator_trim_step":  comparator_trim_step = value;
        "comparator_noise":      comparator_noise = value;
        "ladder_units":          ladder_units = int'(value);
        "ladder_middle":         ladder_middle = int'(value);
        "ladder_top":            ladder_top = int'(value);
        "ladder_error":          ladder_error = value;
        "ladder_time_constant":  ladder_time_constant = value;
        "sampler_upper_offset":  sampler_upper_offset = value;
        "sampler_lower_offset":  sampler_lower_offset = value;
        "sampler_noise":         sampler_noise = value;
        "scan_latency_words":    scan_latency_words = int'(value);
        "load_ohm":              load_ohm = value;
        "channel_dc_ohm":        channel_dc_ohm = value;
        "pulse_samples":         pulse_samples = int'(value);
        "temp_min":              temp_min = value;
        "temp_max":              temp_max = value;
        "supply_min":            supply_min = value;
        "supply_max":            supply_max = value;
        "zout_min":              zout_min = value;
        "zout_max":              zout_max = value;
        default:                 known = 0;
      endcase

      if (!known) begin
        if (name.len() > 7 && name.substr(0, 6) == "leg_up_")
          known = set_drift(leg_up, name.substr(7, name.len() - 1), value);
        else if (name.len() > 9 && name.substr(0, 8) == "leg_down_")
          known = set_drift(leg_down, name.substr(9, name.len() - 1), value);
        else if (name.len() > 17 && name.substr(0, 16) == "replica_up_scale_")
          known = set_drift(replica_up_scale, name.substr(17, name.len() - 1), value);
        else if (name.len() > 19 && name.substr(0, 18) == "replica_down_scale_")
          known = set_drift(replica_down_scale, name.substr(19, name.len() - 1), value);
        if (known && name.substr(name.len() - 4, name.len() - 1) == "base")
          required++;
      end
      if (!known)
        $fatal(1, "slice_params: %s:%0d: unknown parameter %s", path, line_number, name);
    end
    $fclose(file);

    if (required != 4)
      $fatal(1, "slice_params: %s: unit conductances or replica ratios missing", path);
    if (pulse_samples < 4 * SAMPLES_PER_UI || pulse_samples > PULSE_MAX || pulse_samples % SAMPLES_PER_UI != 0)
      $fatal(1, "slice_params: %s: pulse_samples %0d is not a whole number of UI up to %0d", path, pulse_samples, PULSE_UI_MAX);
    if (seen_far != pulse_samples || seen_pad != pulse_samples)
      $fatal(1, "slice_params: %s: %0d far-end and %0d pad samples for a pulse of %0d", path, seen_far, seen_pad, pulse_samples);
    if (comparator_trim_step <= 0.0 || comparator_trim_step > 3e-3)
      $fatal(1, "slice_params: %s: comparator trim step %g V is outside (0, 3 mV]", path, comparator_trim_step);
    if (scan_latency_words < 0 || scan_latency_words > 7)
      $fatal(1, "slice_params: %s: scan latency of %0d words is outside 0 to 7", path, scan_latency_words);
    if (ladder_time_constant <= 0.0 || ladder_time_constant > 10e-6)
      $fatal(1, "slice_params: %s: ladder time constant %g s is missing or outside (0, 10 us]", path, ladder_time_constant);
    if (ladder_top != 2 * ladder_middle || ladder_units <= ladder_top)
      $fatal(1, "slice_params: %s: ladder of %0d units with middle %0d and top %0d", path, ladder_units, ladder_middle, ladder_top);
  endfunction

endpackage
