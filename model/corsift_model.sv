`timescale 1ns / 1ps

// Real-number model of the analog slice: driver sides, line and far end,
// replica and calibration comparator, and the eye monitor. Inputs are taken
// on the rising edge of clk250 and acted on at its falling edge, where the
// word clock's level tells the first byte of a word from the second. Each
// bit's DC line solution is convolved with the measured pulse responses, so
// the far end and the pads follow codes, temperature and supply bit by bit.
module corsift_model
  import slice_params::*;
  import driver_side::*;
#(
  parameter string PARAMS = ""
) (
  input  logic        clk250,
  input  logic        clk_word,

  input  logic [7:0]  main,
  input  logic [7:0]  post,
  input  logic [63:0] up,
  input  logic [63:0] down,
  input  logic [63:0] tap,

  input  logic        cal_branch,
  input  logic        cal_null,
  input  logic [5:0]  cal_trim,
  output logic        cal_above,

  input  logic [1:0]  sense_sel,
  input  logic [7:0]  tap_index,
  input  logic        sampler_lower,
  input  logic [3:0]  phase_sel,
  input  logic        phase_gate,
  input  logic        decim_restart,
  output logic        scan_bit,

  input  real         temperature,
  input  real         supply,
  input  logic        rzq_open,
  input  logic        measure,

  output int          violations,
  output longint      far_bits,
  output longint      far_errors,
  output logic        far_locked,
  output longint      words,
  output real         zout_lowest,
  output real         zout_highest,
  output real         eye_height,
  output real         eye_width
);

  localparam int PAD_RING = 1024;
  localparam int EYE_PHASES = SAMPLES_PER_UI;

  channel_response::Line     line;
  prbs31_checker::Checker    prbs_check;

  // pulse peaks: far-end slicer and pad eye centres, in samples
  int  far_centre;
  int  pad_centre;
  int  scan_origin;

  // inputs taken on the rising edge
  logic [7:0] main_taken;
  logic [7:0] post_taken;

  always_ff @(posedge clk250) begin
    main_taken <= main;
    post_taken <= post;
  end

  // state kept across bytes
  logic [63:0] word_up;
  logic [63:0] word_down;
  logic [63:0] word_tap;
  int          traced_up;
  int          traced_down;
  logic [3:0]  last_phase;
  logic        last_gate;
  bit          pending_cal;
  bit          held_scan;
  bit          started;
  longint      word_bit;
  longint      last_word_bit;
  int          gated_bytes;
  int          discard_words;
  int          seed;
  real         pad_p_ring [PAD_RING];
  real         pad_n_ring [PAD_RING];
  bit          sent_ring [PAD_RING];
  longint      bits;
  real         last_pad_difference;
  real         eye_ones [EYE_PHASES];
  real         eye_zeros [EYE_PHASES];
  int          trace_file;
  int          jitter_file;
  int          samples_file;
  int          wave_file;
  int          wave_up;
  int          wave_down;
  int          wave_post;
  bit          scan_queue [8];
  real         held_threshold;
  bit          ladder_ready;

  function automatic void violation(string what);
    violations++;
    if (violations <= 20)
      $display("corsift_model: assertion failed at %0t: %s", $time, what);
  endfunction

  initial begin
    automatic string path = PARAMS;
    void'($value$plusargs("model_params=%s", path));
    if (path == "")
      $fatal(1, "corsift_model: no parameter file (+model_params=FILE)");
    load(path);

    seed = 1;
    void'($value$plusargs("model_seed=%d", seed));
    line = new();
    prbs_check = new();
    far_centre = channel_response::peak(1);
    pad_centre = channel_response::peak(0);
    scan_origin = (pad_centre / SAMPLES_PER_UI) * SAMPLES_PER_UI;

    violations = 0;
    far_bits = 0;
    far_errors = 0;
    far_locked = 0;
    words = 0;
    zout_lowest = 1.0e9;
    zout_highest = 0.0;
    eye_height = 0.0;
    eye_width = 0.0;
    cal_above = 0;
    scan_bit = 0;
    pending_cal = 0;
    held_scan = 0;
    held_threshold = 0.0;
    ladder_ready = 0;
    started = 0;
    word_bit = -1;
    last_word_bit = -1;
    gated_bytes = 0;
    discard_words = 0;
    bits = 0;
    last_pad_difference = 0.0;
    last_phase = '0;
    last_gate = 0;
    word_up = '0;
    word_down = '0;
    word_tap = '0;
    traced_up = -1;
    traced_down = -1;
    for (int k = 0; k < PAD_RING; k++) begin
      pad_p_ring[k] = 0.0;
      pad_n_ring[k] = 0.0;
      sent_ring[k] = 0;
    end
    for (int k = 0; k < 8; k++)
      scan_queue[k] = 0;
    for (int k = 0; k < EYE_PHASES; k++) begin
      eye_ones[k] = 1.0e9;
      eye_zeros[k] = -1.0e9;
    end

    trace_file = 0;
    jitter_file = 0;
    samples_file = 0;
    wave_file = 0;
    begin
      string samples_path;
      string wave_path;
      string trace_path;
      string jitter_path;
      if ($value$plusargs("model_trace=%s", trace_path)) begin
        trace_file = $fopen(trace_path, "w");
        if (trace_file == 0)
          $fatal(1, "corsift_model: cannot write %s", trace_path);
        $fwrite(trace_file, "# word time_us temperature_c supply_v code_up code_down post_legs zout_up_ohm zout_down_ohm\n");
      end
      if ($value$plusargs("model_samples=%s", samples_path)) begin
        samples_file = $fopen(samples_path, "w");
        if (samples_file == 0)
          $fatal(1, "corsift_model: cannot write %s", samples_path);
        $fwrite(samples_file, "# far-end sample %0d and pad sample %0d of each bit slot\n", far_centre % SAMPLES_PER_UI, pad_centre % SAMPLES_PER_UI);
        $fwrite(samples_file, "# slot far_level pad_p_level pad_n_level far pad_p pad_n\n");
      end
      if ($value$plusargs("model_wave=%s", wave_path)) begin
        wave_file = $fopen(wave_path, "w");
        if (wave_file == 0)
          $fatal(1, "corsift_model: cannot write %s", wave_path);
        $fwrite(wave_file, "# sample far_v pad_p_v pad_n_v code_up code_down post_legs bit\n");
      end
      if ($value$plusargs("model_jitter=%s", jitter_path)) begin
        jitter_file = $fopen(jitter_path, "w");
        if (jitter_file == 0)
          $fatal(1, "corsift_model: cannot write %s", jitter_path);
        $fwrite(jitter_file, "# bit tie_ps\n");
      end
    end
  end

  final begin
    if (trace_file != 0)
      $fclose(trace_file);
    if (jitter_file != 0)
      $fclose(jitter_file);
    if (samples_file != 0)
      $fclose(samples_file);
    if (wave_file != 0)
      $fclose(wave_file);
  end

  function automatic real gaussian(real sigma);
    if (sigma <= 0.0)
      return 0.0;
    return $dist_normal(seed, 0, 1000000) * 1.0e-6 * sigma;
  endfunction

  // one bit into the line, with the far-end slicer, eye and pad crossings
  function automatic void send_bit(bit main_bit, bit post_bit, legs_t legs, real g_up, real g_down);
    thevenin_t side_p = side(legs, main_bit, post_bit, g_up, g_down, supply);
    thevenin_t side_n = side(legs, !main_bit, !post_bit, g_up, g_down, supply);
    line_t     level  = line_levels(side_p, side_n, load_ohm, channel_dc_ohm);
    longint    first  = bits * SAMPLES_PER_UI;

    line.push(level);
    sent_ring[int'(bits % PAD_RING)] = main_bit;
    if (samples_file != 0)
      $fwrite(samples_file, "%0d %.9f %.9f %.9f %.9f %.9f %.9f\n", bits, level.far, level.pad_p, level.pad_n,
              line.far[far_centre % SAMPLES_PER_UI], line.pad_p[pad_centre % SAMPLES_PER_UI],
              line.pad_n[pad_centre % SAMPLES_PER_UI]);

    for (int s = 0; s < SAMPLES_PER_UI; s++) begin
      longint sample = first + s;
      longint offset = sample - far_centre + SAMPLES_PER_UI / 2;
      longint bit_index = (offset >= 0) ? offset / SAMPLES_PER_UI : -1;
      int     phase = int'(offset - bit_index * SAMPLES_PER_UI);
      real    difference = line.pad_p[s] - line.pad_n[s];

      pad_p_ring[int'(sample % PAD_RING)] = line.pad_p[s];
      pad_n_ring[int'(sample % PAD_RING)] = line.pad_n[s];
      if (measure && wave_file != 0)
        $fwrite(wave_file, "%0d %.7f %.7f %.7f %0d %0d %0d %0d\n", sample, line.far[s], line.pad_p[s], line.pad_n[s],
                wave_up, wave_down, wave_post, main_bit);

      // far-end slicer at the pulse peak
      if (phase == SAMPLES_PER_UI / 2 && bit_index >= 0) begin
        bit wrong = prbs_check.take(line.far[s] > 0.0);
        if (measure && prbs_check.locked) begin
          far_bits++;
          far_errors += longint'(wrong);
        end
        far_locked = prbs_check.locked;
      end

      // eye of the far end against the bit sent
      if (measure && bit_index >= 0 && bits - bit_index < PAD_RING / 2) begin
        if (sent_ring[int'(bit_index % PAD_RING)])
          eye_ones[phase] = (line.far[s] < eye_ones[phase]) ? line.far[s] : eye_ones[phase];
        else
          eye_zeros[phase] = (line.far[s] > eye_zeros[phase]) ? line.far[s] : eye_zeros[phase];
      end

      // Pad crossings against the bit grid, whose edges lie half a UI from
      // the pad eye centres.
      if (measure && jitter_file != 0 && sample > 0 &&
          ((difference > 0.0) != (last_pad_difference > 0.0))) begin
        real    crossing = (sample - 1) + last_pad_difference / (last_pad_difference - difference);
        real    edge_offset = crossing - (pad_centre - SAMPLES_PER_UI / 2);
        longint grid_edge = longint'($floor(edge_offset / SAMPLES_PER_UI + 0.5));
        real    error_ps = (edge_offset - grid_edge * SAMPLES_PER_UI) * unit_time / SAMPLES_PER_UI * 1.0e12;
        $fwrite(jitter_file, "%0d %.4f\n", grid_edge, error_ps);
      end
      last_pad_difference = difference;
    end
    bits++;
  endfunction

  // far-end eye: best opening over the sixteen phases, and the open phases
  function automatic void update_eye();
    real best = -1.0e9;
    int  open = 0;
    for (int k = 0; k < EYE_PHASES; k++) begin
      real opening = eye_ones[k] - eye_zeros[k];
      if (opening > best)
        best = opening;
      if (opening > 0.0)
        open++;
    end
    eye_height = best;
    eye_width = real'(open) / EYE_PHASES;
  endfunction

  // bytes, codes and the word-clock decisions
  always @(negedge clk250) begin
    automatic bit          word_start = clk_word;
    real         g_up;
    real         g_down;
    real         g_replica_up;
    real         g_replica_down;
    legs_t       legs;
    int          code_up;
    int          code_down;
    int          post_legs;

    // Codes are read half a clk250 cycle after the word clock edge that set
    // them, and must hold through the second byte of the word.
    if (word_start) begin
      word_up       = up;
      word_down     = down;
      word_tap      = tap;
      started       = 1;
      last_word_bit = word_bit;
      word_bit      = bits;
    end else if (started && (up != word_up || down != word_down || tap != word_tap))
      violation("codes changed inside a word");

    code_up   = $countones(word_up);
    code_down = $countones(word_down);
    post_legs = $countones(word_tap);

    assert (word_up == (64'(1) << code_up) - 64'(1) || code_up == 64)
      else violation("up is not a thermometer code");
    assert (word_down == (64'(1) << code_down) - 64'(1) || code_down == 64)
      else violation("down is not a thermometer code");
    assert (word_tap == (64'(1) << post_legs) - 64'(1) || post_legs == 64)
      else violation("tap is not taken from the lowest legs");
    assert ((word_tap & ~(word_up & word_down)) == '0)
      else violation("tap selects a leg that is not enabled both ways");
    assert (post_legs == 0 || (code_up + code_down - 4 * post_legs >= 36
                               && (code_up < code_down ? code_up : code_down) - 2 * post_legs >= 12))
      else violation("the mean code less 2d is under 18, or the smaller code less 2d under 12");
    assert (temperature >= temp_min - 1e-6 && temperature <= temp_max + 1e-6)
      else violation($sformatf("temperature %.2f C outside the measured range", temperature));
    assert (supply >= supply_min - 1e-6 && supply <= supply_max + 1e-6)
      else violation($sformatf("supply %.4f V outside the measured range", supply));
    assert (sense_sel != 2'd3)
      else violation("sense mux select 3");
    assert (tap_index <= 8'(ladder_top))
      else violation($sformatf("ladder tap %0d beyond the top", tap_index));
    assert (phase_sel == last_phase || (!phase_gate && !last_gate &&
            (phase_sel == last_phase + 4'd1 || phase_sel == last_phase - 4'd1)))
      else violation($sformatf("phase %0d to %0d with the gate open or more than one step", last_phase, phase_sel));

    g_up           = drift(leg_up, temperature, supply);
    g_down         = drift(leg_down, temperature, supply);
    g_replica_up   = g_up / drift(replica_up_scale, temperature, supply);
    g_replica_down = g_down / drift(replica_down_scale, temperature, supply);

    // impedance while the far end is checked
    if (measure && far_locked) begin
      automatic real z_up   = impedance(code_up, g_up);
      automatic real z_down = impedance(code_down, g_down);
      assert (z_up >= zout_min && z_up <= zout_max && z_down >= zout_min && z_down <= zout_max)
        else violation($sformatf("impedance %.1f, %.1f ohm outside the model's range", z_up, z_down));
      zout_lowest  = (z_up < zout_lowest) ? z_up : zout_lowest;
      zout_lowest  = (z_down < zout_lowest) ? z_down : zout_lowest;
      zout_highest = (z_up > zout_highest) ? z_up : zout_highest;
      zout_highest = (z_down > zout_highest) ? z_down : zout_highest;
    end

    // Held ladder tap, a byte at a time. It starts settled on the first tap
    // selected, as the chip's ladder has settled long before the trim.
    begin
      automatic real target = eye_monitor::threshold(tap_index, ladder_middle, ladder_units, supply, ladder_error);
      if (!ladder_ready)
        held_threshold = target;
      else
        held_threshold = eye_monitor::settle(held_threshold, target, 8.0 * unit_time, ladder_time_constant);
      ladder_ready = 1;
    end

    // eight bits, bit 0 first
    legs = count_legs(word_up, word_down, word_tap);
    wave_up   = code_up;
    wave_down = code_down;
    wave_post = post_legs;
    for (int k = 0; k < 8; k++)
      send_bit(main_taken[k], post_taken[k], legs, g_up, g_down);

    // decimator: a gated byte misses four sampler edges
    if (decim_restart) begin
      gated_bytes = 0;
      discard_words = 2;
    end else if (!phase_gate)
      gated_bytes++;
    last_phase = phase_sel;
    last_gate  = phase_gate;

    if (word_start) begin
      // decisions of the word before leave now, as a latch set at the word edge
      cal_above <= pending_cal;
      scan_bit  <= scan_queue[scan_latency_words];
    end else if (started) begin
      automatic real half = supply / 2.0 * (1.0 + divider_error);
      automatic real node = calibration::replica_node(cal_branch, cal_null, rzq_open, code_up, code_down,
                                            g_replica_up, g_replica_down, replica_pair_mismatch,
                                            rzq_ohm, half);
      pending_cal = calibration::above(node, half, cal_trim, comparator_offset,
                                       comparator_trim_step, gaussian(comparator_noise));

      // Scan sampler on the word before this one, which leaves on scan_bit at
      // the next word start plus scan_latency_words. The kept sampler cycle
      // moves four cycles for every gated byte since the last restart.
      begin
        automatic int     slip = (4 * gated_bytes) % 8;
        automatic longint sample = last_word_bit * SAMPLES_PER_UI + scan_origin + 2 * phase_sel + slip * 2 * SAMPLES_PER_UI;
        automatic real    pad_p = pad_p_ring[int'(sample % PAD_RING)];
        automatic real    pad_n = pad_n_ring[int'(sample % PAD_RING)];
        automatic real    level = eye_monitor::sensed(sense_sel, pad_p, pad_n, supply);
        automatic real    limit = held_threshold;
        automatic real    offset = sampler_lower ? sampler_lower_offset : sampler_upper_offset;
        if (last_word_bit >= 0 && phase_gate && discard_words == 0)
          held_scan = eye_monitor::decide(level, limit, offset, gaussian(sampler_noise));
        if (discard_words > 0)
          discard_words--;
        for (int k = 7; k > 0; k--)
          scan_queue[k] = scan_queue[k - 1];
        scan_queue[0] = held_scan;
      end

      if (measure)
        update_eye();

      if (trace_file != 0 && (words % 64 == 0 || code_up != traced_up || code_down != traced_down)) begin
        traced_up = code_up;
        traced_down = code_down;
        $fwrite(trace_file, "%0d %.4f %.3f %.5f %0d %0d %0d %.3f %.3f\n", words, $realtime * 1.0e-3,
                temperature, supply, code_up, code_down, post_legs,
                impedance(code_up, g_up), impedance(code_down, g_down));
      end
      words++;
    end
  end

endmodule
