`timescale 1ns / 1ps

// Self-checking bench of corsift_logic around the real-number model
module tb_corsift_logic;
  import lane_pkg::*;
  import slice_params::*;
  import driver_side::impedance;

  // clocks: clk_word rises with every other clk250 rising edge
  logic clk250   = 1'b0;
  logic clk_word = 1'b0;
  initial forever begin
    #2 clk250 = 1'b1;
    clk_word = ~clk_word;
    #2 clk250 = 1'b0;
  end

  logic        rst       = 1'b1;
  logic [3:0]  bus_addr  = '0;
  logic [15:0] bus_wdata = '0;
  logic        bus_write = 1'b0;
  logic [15:0] word_in   = 16'h35ca;
  logic [15:0] bus_rdata;
  logic [7:0]  main;
  logic [7:0]  post;
  logic [63:0] up;
  logic [63:0] down;
  logic [63:0] tap;
  logic        cal_branch;
  logic        cal_null;
  logic [5:0]  cal_trim;
  logic        cal_above;
  logic [1:0]  sense_sel;
  logic [7:0]  tap_index;
  logic        sampler_lower;
  logic [3:0]  phase_sel;
  logic        phase_gate;
  logic        decim_restart;
  logic        scan_bit;

  corsift_logic dut (.*);

  // faults between the model and the logic
  logic cal_above_model;
  logic scan_bit_model;
  logic pulldown_open  = 1'b0;
  logic sampler_stuck  = 1'b0;
  logic stuck_level    = 1'b0;
  logic sampler_random = 1'b0;
  logic [31:0] noise_state = 32'h2545f491;

  always @(posedge clk_word)
    noise_state <= {noise_state[30:0], noise_state[31] ^ noise_state[21] ^ noise_state[1] ^ noise_state[0]};

  // An open pull-down replica leaves its node at the top, so the
  // comparator reads above on that branch.
  assign cal_above = cal_above_model || (pulldown_open && cal_branch);
  assign scan_bit  = sampler_stuck ? stuck_level : sampler_random ? noise_state[31] : scan_bit_model;

  // the slice's model and its conditions
  real    temperature = 25.0;
  real    supply      = 1.8;
  logic   rzq_open    = 1'b0;
  logic   measure     = 1'b0;
  int     violations;
  longint far_bits;
  longint far_errors;
  logic   far_locked;
  longint model_words;
  real    zout_lowest;
  real    zout_highest;
  real    eye_height;
  real    eye_width;

  corsift_model slice (
    .clk250        (clk250),
    .clk_word      (clk_word),
    .main          (main),
    .post          (post),
    .up            (up),
    .down          (down),
    .tap           (tap),
    .cal_branch    (cal_branch),
    .cal_null      (cal_null),
    .cal_trim      (cal_trim),
    .cal_above     (cal_above_model),
    .sense_sel     (sense_sel),
    .tap_index     (tap_index),
    .sampler_lower (sampler_lower),
    .phase_sel     (phase_sel),
    .phase_gate    (phase_gate),
    .decim_restart (decim_restart),
    .scan_bit      (scan_bit_model),
    .temperature   (temperature),
    .supply        (supply),
    .rzq_open      (rzq_open),
    .measure       (measure),
    .violations    (violations),
    .far_bits      (far_bits),
    .far_errors    (far_errors),
    .far_locked    (far_locked),
    .words         (model_words),
    .zout_lowest   (zout_lowest),
    .zout_highest  (zout_highest),
    .eye_height    (eye_height),
    .eye_width     (eye_width)
  );

  // the model's own figures at the present conditions
  function automatic real zout_up(input int code);
    return impedance(code, drift(leg_up, temperature, supply));
  endfunction

  function automatic real zout_down(input int code);
    return impedance(code, drift(leg_down, temperature, supply));
  endfunction

  // pull-up code that balances its replica against the precision resistor
  function automatic real balance_up();
    return drift(replica_up_scale, temperature, supply) / (rzq_ohm * drift(leg_up, temperature, supply));
  endfunction

  function automatic real comparator_residual(input int trim);
    return comparator_offset + trim * comparator_trim_step;
  endfunction

  // threshold of a sampler at the ladder middle plus trim, less its offset
  function automatic real sampler_threshold(input logic lower, input int trim);
    return trim * supply / ladder_units * (1.0 + ladder_error) -
           (lower ? sampler_lower_offset : sampler_upper_offset);
  endfunction

  parameter int RAMP_WORDS = 30000;

  // results
  int failures = 0;
  int cases    = 0;
  int checks   = 0;
  string misses = "";
  int    missed [string];

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (!missed.exists(what))
        misses = {misses, "; ", what};
      missed[what] = 1;
    end
  endtask

  task automatic close_case(input string name, input int failures_before);
    cases++;
    if (failures == failures_before)
      $display("case %s pass", name);
    else
      $display("case %s FAIL%s", name, misses);
    misses = "";
    missed.delete();
  endtask

  // bus
  task automatic write(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk_word);
    bus_addr  = address;
    bus_wdata = value;
    bus_write = 1'b1;
    @(negedge clk_word);
    bus_write = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk_word);
    bus_addr = address;
    @(negedge clk_word);
    @(negedge clk_word);
    value = bus_rdata;
  endtask

  task automatic words(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  // A reset in the middle of a run drops the codes and parks the phase at
  // once, which the model flags, so its assertions are not counted then.
  int violations_at_reset = 0;

  task automatic restart_logic();
    int count_before;
    count_before = violations;
    @(negedge clk_word);
    rst = 1'b1;
    words(4);
    @(negedge clk_word);
    rst = 1'b0;
    words(4);
    violations_at_reset += violations - count_before;
  endtask

  function automatic int ones(input logic [63:0] value);
    return $countones(value);
  endfunction

  function automatic int post_legs(input int code_up, input int code_down, input int fraction);
    int legs, rounded, ceiling, side;
    legs    = (code_up < code_down) ? code_up : code_down;
    rounded = (fraction * legs + 32) / 64;
    ceiling = (code_up + code_down >= 36) ? (code_up + code_down - 36) / 4 : 0;
    side    = (legs >= 12) ? (legs - 12) / 2 : 0;
    if (side < ceiling) ceiling = side;
    return (rounded < ceiling) ? rounded : ceiling;
  endfunction

  // step of STATUS, waiting at most limit words
  task automatic wait_step(input step_t wanted, input int limit, output logic reached);
    logic [15:0] status;
    reached = 1'b0;
    for (int index = 0; index < limit / 16 && !reached; index++) begin
      words(13);
      read(REG_STATUS, status);
      reached = (status[2:0] == wanted);
    end
  endtask

  task automatic bring_up(input logic [15:0] control, output logic reached);
    write(REG_CONTROL, control);
    wait_step(STEP_TRAFFIC, 8000, reached);
  endtask

  task automatic scan(input int limit, output logic [15:0] result, output logic finished);
    logic [15:0] status;
    logic [15:0] control;
    read(REG_CONTROL, control);
    write(REG_CONTROL, control | 16'h0010);
    finished = 1'b0;
    for (int index = 0; index < limit / 64 && !finished; index++) begin
      words(61);
      read(REG_STATUS, status);
      finished = !status[11] && status[12];
    end
    read(REG_SCAN_RESULT, result);
  endtask

  // checks at every word
  int   fraction_now     = 0;
  int   fraction_out     = 0;
  logic [63:0] up_last;
  logic [63:0] down_last;
  logic [63:0] tap_last;
  logic [3:0]  phase_last = '0;
  logic        gate_last  = 1'b0;
  logic        restart_owed = 1'b0;

  always @(posedge clk_word or posedge rst)
    if (rst) begin
      fraction_out <= 0;
      fraction_now <= 0;
    end else begin
      fraction_out <= fraction_now;
      if (bus_write && bus_addr == REG_DEEMPHASIS)
        fraction_now <= int'(bus_wdata[5:0]);
    end

  always @(negedge clk_word) begin
    if (!rst) begin
      expect_true(up == (64'(1) << ones(up)) - 64'(1) || ones(up) == 64, "up not a thermometer code");
      expect_true(down == (64'(1) << ones(down)) - 64'(1) || ones(down) == 64, "down not a thermometer code");
      expect_true(tap == (64'(1) << ones(tap)) - 64'(1), "tap not the lowest legs");
      expect_true(ones(tap) == post_legs(ones(up), ones(down), fraction_out), "tap count off the map");
      expect_true(tap_index <= 8'd156, "tap index past the ladder");
      if (phase_sel != phase_last)
        expect_true(!gate_last && !phase_gate, "phase moved with the gate open");
      if (phase_sel != phase_last)
        expect_true(phase_sel == phase_last + 4'd1 || phase_sel == phase_last - 4'd1, "phase moved more than one code");
      if (phase_sel != phase_last)
        expect_true(!restart_owed, "phase stepped twice without a decimator restart");
      if (phase_sel != phase_last)
        restart_owed = 1'b1;
      else if (decim_restart)
        restart_owed = 1'b0;
    end else
      restart_owed = 1'b0;
    phase_last = phase_sel;
    gate_last  = phase_gate;
  end

  // leg enables move on the word clock edge only
  always @(negedge clk250)
    if (!rst && clk_word == 1'b0)
      expect_true(up == up_last && down == down_last && tap == tap_last, "legs moved off the word edge");

  always @(posedge clk_word) begin
    #1;
    up_last   = up;
    down_last = down;
    tap_last  = tap;
  end

  // The ladder tap walks one code a word, and a decision counts only once
  // the tap has rested for SCAN_SETTLE's wait after its last move: the short
  // one after a move of one code or less, else the long one. The threshold
  // points of a scan are kept in order with the rest before each.
  localparam int DISCARD_WORDS = 8;
  localparam int POINTS = 256;
  logic [7:0] tap_previous = 8'd78;
  int         tap_from     = 78;
  int         tap_rested   = 1000000;
  int         move_size    = 0;
  int         rest_needed;
  logic       counted;
  logic       counted_last = 1'b0;
  logic       recording    = 1'b0;
  int         point_count  = 0;
  int         point_code [POINTS];
  int         point_rest [POINTS];
  int         point_move [POINTS];

  always @(negedge clk_word) begin
    if (rst) begin
      tap_previous = tap_index;
      tap_from     = tap_index;
      tap_rested   = 1000000;
      move_size    = 0;
      counted_last = 1'b0;
    end else begin
      if (tap_index != tap_previous) begin
        expect_true(tap_index == tap_previous + 8'd2 || tap_index == tap_previous - 8'd2 ||
                    tap_index == tap_previous + 8'd1 || tap_index == tap_previous - 8'd1,
                    "tap moved more than one code in a word");
        if (tap_rested > 0)
          tap_from = tap_previous;
        tap_rested = 0;
        move_size  = (tap_index > tap_from) ? tap_index - tap_from : tap_from - tap_index;
      end else if (tap_rested < 1000000)
        tap_rested++;
      tap_previous = tap_index;

      // counting states TRIM_POINT, LATENCY and LEVEL
      counted = dut.scan.valid && (dut.scan.state == 4'd1 || dut.scan.state == 4'd7 || dut.scan.state == 4'd9);
      rest_needed = 4 * ((move_size > 2) ? int'(dut.registers.scan_settle[15:8]) : int'(dut.registers.scan_settle[7:0]));
      if (counted)
        expect_true(tap_rested >= rest_needed, "decision counted before the ladder settled");
      if (recording && counted && !counted_last && dut.scan.state == 4'd9 && point_count < POINTS) begin
        point_code[point_count] = int'(dut.scan.code);
        point_rest[point_count] = tap_rested;
        point_move[point_count] = move_size;
        point_count++;
      end
      counted_last = counted;
    end
  end

  // The loop's run, direction and votes must be clear where a bring-up
  // takes its codes, whatever came before it.
  int bringups_taken = 0;
  int stale_loop     = 0;
  always @(negedge clk_word)
    if (!rst && dut.calibration.done && dut.step == STEP_PULLDOWN) begin
      bringups_taken++;
      if (dut.calibration.run_length != '0 || dut.calibration.run_down != '0 ||
          dut.calibration.vote_count != '0 || dut.calibration.vote_above != '0)
        stale_loop++;
    end

  // words with the checker unlocked, and code moves of the loop
  int  unlocked_words = 0;
  int  loop_moves     = 0;
  int  word_count     = 0;
  logic [6:0] code_up_last = '0;
  logic [6:0] code_down_last = '0;
  always @(negedge clk_word) begin
    word_count++;
    if (!dut.locked)
      unlocked_words++;
    if (dut.in_traffic && (dut.code_up != code_up_last || dut.code_down != code_down_last))
      loop_moves++;
    code_up_last   = dut.code_up;
    code_down_last = dut.code_down;
  end

  // extremes of the ladder tap, for the clipped case
  int tap_highest = 0;
  int tap_lowest  = 156;
  always @(posedge clk_word) begin
    if (tap_index > tap_highest) tap_highest = tap_index;
    if (tap_index < tap_lowest)  tap_lowest  = tap_index;
  end

  function automatic real deemphasis_db(input int legs, input int post);
    return 20.0 * $log10(real'(legs) / real'(legs - 2 * post));
  endfunction

  // cases
  logic        reached;
  logic        finished;
  logic [15:0] value;
  logic [15:0] status;
  logic [15:0] result;
  int          failed_before;
  int          base_up;
  int          base_down;
  int          height_p;
  int          width_p;
  int          code;
  real         target_db;
  int          upper_points;
  int          lower_points;
  int          trim_upper_settled;
  int          trim_lower_settled;
  int          trim_upper_early;
  int          trim_lower_early;
  int          first_word;
  int          words_counted;
  int          moves_before;
  logic [15:0] centre_before;
  logic [15:0] centre_after;

  task automatic read_codes(output int code_up, output int code_down);
    logic [15:0] register;
    read(REG_CODE_UP, register);
    code_up = register;
    read(REG_CODE_DOWN, register);
    code_down = register;
  endtask

  task automatic report_scan(input logic [15:0] scan_result);
    $display("  scan: height %0d codes, width %0d phase steps, centre offset %0d, clipped %0d",
             scan_result[6:0], scan_result[10:7], $signed(scan_result[14:11]), scan_result[15]);
  endtask

  initial begin
    // bring-up to traffic
    failed_before = failures;
    restart_logic();
    bring_up(16'h0009, reached);
    expect_true(reached, "no traffic");
    read(REG_STATUS, status);
    expect_true(status[7] && !status[8] && !status[9], "status flags after bring-up");
    read_codes(base_up, base_down);
    $display("  codes %0d up, %0d down: %.1f and %.1f ohm", base_up, base_down,
             zout_up(base_up), zout_down(base_down));
    expect_true(zout_up(base_up) >= 45.0 && zout_up(base_up) <= 55.0, "pull-up impedance");
    expect_true(zout_down(base_down) >= 45.0 && zout_down(base_down) <= 55.0, "pull-down impedance");
    expect_true(base_up >= balance_up() - 1.5 && base_up <= balance_up() + 1.5, "pull-up code off the replica balance");
    close_case("bringup_to_traffic", failed_before);

    // comparator null at bring-up, both inputs on VDD/2
    failed_before = failures;
    read(REG_COMPARATOR_TRIM, value);
    $display("  comparator trim %0d, residual %.2f mV", $signed(value[5:0]),
             1e3 * comparator_residual($signed(value[5:0])));
    expect_true(comparator_residual($signed(value[5:0])) >= -comparator_trim_step - comparator_noise * 3.0 &&
                comparator_residual($signed(value[5:0])) <= comparator_trim_step + comparator_noise * 3.0,
                "comparator null more than a step off");
    close_case("comparator_null", failed_before);

    // sampler trim at bring-up, sense mux on the ladder middle
    failed_before = failures;
    read(REG_TRIM, value);
    $display("  sampler trims %0d upper, %0d lower", $signed(value[5:0]), $signed(value[13:8]));
    $display("  sampler thresholds after trim %.2f and %.2f mV", 1e3 * sampler_threshold(1'b0, $signed(value[5:0])),
             1e3 * sampler_threshold(1'b1, $signed(value[13:8])));
    expect_true(sampler_threshold(1'b0, $signed(value[5:0])) > -3.0 * sampler_noise &&
                sampler_threshold(1'b0, $signed(value[5:0])) <= supply / ladder_units + 3.0 * sampler_noise,
                "upper sampler trim off the flip");
    expect_true(sampler_threshold(1'b1, $signed(value[13:8])) > -3.0 * sampler_noise &&
                sampler_threshold(1'b1, $signed(value[13:8])) <= supply / ladder_units + 3.0 * sampler_noise,
                "lower sampler trim off the flip");
    close_case("sampler_trim", failed_before);

    // the same trim with no ladder wait lands past the flip, as the model's
    // held tap lags the trial
    failed_before = failures;
    read(REG_TRIM, value);
    trim_upper_settled = $signed(value[5:0]);
    trim_lower_settled = $signed(value[13:8]);
    restart_logic();
    write(REG_SCAN_SETTLE, 16'h0000);
    bring_up(16'h0009, reached);
    read(REG_TRIM, value);
    trim_upper_early = $signed(value[5:0]);
    trim_lower_early = $signed(value[13:8]);
    $display("  trims with no ladder wait %0d upper, %0d lower, against %0d and %0d", trim_upper_early,
             trim_lower_early, trim_upper_settled, trim_lower_settled);
    expect_true(reached, "no traffic with no ladder wait");
    if ((trim_upper_settled < 0 ? -trim_upper_settled : trim_upper_settled) >=
        (trim_lower_settled < 0 ? -trim_lower_settled : trim_lower_settled))
      expect_true(trim_upper_settled > 0 ? trim_upper_early > trim_upper_settled : trim_upper_early < trim_upper_settled,
                  "upper trim not past the settled one");
    else
      expect_true(trim_lower_settled > 0 ? trim_lower_early > trim_lower_settled : trim_lower_early < trim_lower_settled,
                  "lower trim not past the settled one");
    close_case("trim_before_settling", failed_before);

    // step time-out
    failed_before = failures;
    restart_logic();
    write(REG_TIMEOUT, 16'd20);
    bring_up(16'h0009, reached);
    read(REG_STATUS, status);
    expect_true(status[2:0] == STEP_FAILED && status[5:3] == STEP_NULL && status[6], "no time-out in the null");
    close_case("step_timeout", failed_before);

    // open precision resistor at bring-up
    failed_before = failures;
    restart_logic();
    rzq_open = 1'b1;
    write(REG_CONTROL, 16'h0009);
    wait_step(STEP_FAILED, 8000, reached);
    read(REG_STATUS, status);
    expect_true(reached && status[5:3] == STEP_PULLUP && !status[6] && !status[7], "open resistor not failed in the pull-up step");
    read_codes(base_up, base_down);
    expect_true(base_up == 0, "pull-up code not pinned at 0");
    rzq_open = 1'b0;
    close_case("open_resistor_at_bringup", failed_before);

    // open pull-down replica: the pull-down search runs to its top
    failed_before = failures;
    restart_logic();
    pulldown_open = 1'b1;
    write(REG_CONTROL, 16'h0009);
    wait_step(STEP_FAILED, 8000, reached);
    read(REG_STATUS, status);
    expect_true(reached && status[5:3] == STEP_PULLDOWN && !status[6] && !status[7],
                "open pull-down replica not failed in the pull-down step");
    read_codes(base_up, base_down);
    $display("  pull-down replica open: codes %0d up, %0d down", base_up, base_down);
    expect_true(base_down == 64, "pull-down code not pinned at its top");
    expect_true(base_up >= balance_up() - 1.5 && base_up <= balance_up() + 1.5, "pull-up code lost");
    pulldown_open = 1'b0;
    close_case("pulldown_failure", failed_before);

    // sampler stuck high, then low: the trim runs to each end of its range
    failed_before = failures;
    for (int level = 1; level >= 0; level--) begin
      restart_logic();
      sampler_stuck = 1'b1;
      stuck_level   = 1'(level);
      tap_highest   = 0;
      tap_lowest    = 156;
      write(REG_CONTROL, 16'h0009);
      wait_step(STEP_FAILED, 12000, reached);
      read(REG_STATUS, status);
      $display("  sampler stuck %0d: trim failed %0d, tap %0d to %0d", level, reached, tap_lowest, tap_highest);
      expect_true(reached && status[5:3] == STEP_TRIM && !status[6] && status[7],
                  "stuck sampler not failed in the trim");
      if (level == 1)
        expect_true(tap_highest == 78 + 31 && tap_lowest == 78, "trim did not stop at its top");
      else
        expect_true(tap_lowest == 78 - 32 && tap_highest == 78, "trim did not stop at its bottom");
    end
    sampler_stuck = 1'b0;
    close_case("trim_fails_at_its_ends", failed_before);

    // The trim waits out the ladder for over 1,100 words, so a time-out of
    // 800 passes the null and both searches and stops the trim.
    failed_before = failures;
    restart_logic();
    write(REG_TIMEOUT, 16'd800);
    bring_up(16'h0009, reached);
    read(REG_STATUS, status);
    expect_true(status[2:0] == STEP_FAILED && status[5:3] == STEP_TRIM && status[6] && status[7],
                "no time-out in the trim");
    close_case("trim_timeout", failed_before);

    // Scan of pad_p inside the span, 17/64 de-emphasis. 128 decisions a point
    // take in every PRBS7 pattern, so the heights of pad_p and pad_n compare
    // the same worst case; with 64 they moved by up to 3 codes with the model's
    // noise seed.
    failed_before = failures;
    restart_logic();
    write(REG_DEEMPHASIS, 16'd17);
    bring_up(16'h0009, reached);
    write(REG_SCAN_DWELL, 16'd128);
    tap_highest = 0;
    tap_lowest  = 156;
    scan(40000, result, finished);
    report_scan(result);
    height_p = result[6:0];
    width_p  = result[10:7];
    read_codes(base_up, base_down);
    expect_true(finished && !result[15], "scan did not finish inside the span");
    expect_true(height_p >= 20 && height_p <= 60, "pad_p height");
    expect_true(width_p >= 3 && width_p <= 8, "pad_p width");
    expect_true($signed(result[14:11]) >= -2 && $signed(result[14:11]) <= 2, "pad_p centre offset");
    expect_true(tap_highest < 156 && tap_lowest > 0, "tap reached the ladder end inside the span");
    close_case("scan_pad_p", failed_before);

    // the same scan on pad_n, decisions inverted
    failed_before = failures;
    write(REG_CONTROL, 16'h0029);
    scan(40000, result, finished);
    report_scan(result);
    expect_true(finished && result[10:7] >= 3, "pad_n scan found no eye");
    expect_true(int'(result[6:0]) >= height_p - 2 && int'(result[6:0]) <= height_p + 2, "pad_n height against pad_p");
    expect_true(int'(result[10:7]) >= width_p - 1 && int'(result[10:7]) <= width_p + 1, "pad_n width against pad_p");
    read(REG_STATUS, status);
    expect_true(!status[10], "checker locked on pad_n");
    close_case("scan_pad_n", failed_before);
    write(REG_SCAN_DWELL, 16'd64);

    // No de-emphasis and every leg on. On the bench's own conditions the pad
    // levels pass the ladder's end, so the scan must clip (+clip_expected).
    // On parameters from block runs the pad may stop just inside the end,
    // depending on the samplers' offsets, so there the flag must only agree
    // with the tap's reach.
    failed_before = failures;
    write(REG_CONTROL, 16'h0009);
    write(REG_DEEMPHASIS, 16'd0);
    write(REG_CODE_UP, 16'd64);
    write(REG_CODE_DOWN, 16'd64);
    tap_highest = 0;
    tap_lowest  = 156;
    scan(40000, result, finished);
    report_scan(result);
    expect_true(finished, "scan with every leg on did not finish");
    expect_true(result[15] == (tap_highest == 156 || tap_lowest == 0),
                "clipped flag disagrees with the tap reaching the ladder end");
    if ($test$plusargs("clip_expected"))
      expect_true(result[15], "clipped flag not raised");
    close_case("scan_clipped", failed_before);

    // scan during PRBS7 traffic, checker at zero errors
    failed_before = failures;
    write(REG_DEEMPHASIS, 16'd17);
    write(REG_CODE_UP, 16'(base_up));
    write(REG_CODE_DOWN, 16'(base_down));
    write(REG_CONTROL, 16'h0009);
    scan(40000, result, finished);
    words(400);
    write(REG_PRBS_ERRORS, 16'd0);
    words(2000);
    read(REG_STATUS, status);
    read(REG_PRBS_ERRORS, value);
    expect_true(status[10] && !status[14] && value == 0, "checker not locked at zero errors before the scan");
    read(REG_SCAN_CENTRE, centre_before);
    unlocked_words = 0;
    write(REG_CONTROL, 16'h0019);
    words(300);
    read(REG_STATUS, status);
    expect_true(status[11] && !dut.checker_live, "checker live while the scan moves the sampler");
    expect_true(status[10] && !status[14], "checker lock not held while the scan moves the sampler");
    scan(40000, result, finished);
    read(REG_PRBS_ERRORS, value);
    expect_true(finished && value == 0, "errors counted through the scan");
    words(2000);
    read(REG_STATUS, status);
    read(REG_PRBS_ERRORS, value);
    read(REG_SCAN_CENTRE, centre_after);
    $display("  centre %03x before the scan and %03x after, checker unlocked for %0d words", centre_before,
             centre_after, unlocked_words);
    expect_true(status[10] && value == 0, "checker not locked at zero errors after the scan");
    expect_true(!status[14], "lost-lock bit set by the scan");
    if (centre_after == centre_before)
      expect_true(unlocked_words == 0, "checker dropped its lock through a scan that kept the centre");
    close_case("scan_in_traffic", failed_before);

    // Dead and noisy link after the lock: the checker counts on and keeps
    // the lost bit. On a stuck line nearly every word counts, and on random
    // decisions about half.
    failed_before = failures;
    write(REG_PRBS_ERRORS, 16'd0);
    first_word    = word_count;
    sampler_stuck = 1'b1;
    stuck_level   = 1'b0;
    words(1000);
    read(REG_PRBS_ERRORS, value);
    words_counted = word_count - first_word;
    read(REG_STATUS, status);
    $display("  stuck line: %0d errors in %0d words, locked %0d, lost %0d", value, words_counted, status[10], status[14]);
    expect_true(!status[10] && status[14], "lost-lock bit not set on a dead link");
    expect_true(value >= 0.85 * words_counted && value <= words_counted, "errors on a dead link off the word count");
    write(REG_PRBS_ERRORS, 16'd0);
    read(REG_STATUS, status);
    expect_true(!status[14], "lost-lock bit not cleared by a write of PRBS_ERRORS");
    sampler_stuck  = 1'b0;
    sampler_random = 1'b1;
    write(REG_PRBS_ERRORS, 16'd0);
    first_word = word_count;
    words(1000);
    read(REG_PRBS_ERRORS, value);
    words_counted = word_count - first_word;
    $display("  random decisions: %0d errors in %0d words", value, words_counted);
    expect_true(value >= 0.4 * words_counted && value <= 0.6 * words_counted, "errors on random decisions off half the words");
    sampler_random = 1'b0;
    words(2000);
    write(REG_PRBS_ERRORS, 16'd0);
    words(1000);
    read(REG_STATUS, status);
    read(REG_PRBS_ERRORS, value);
    expect_true(status[10] && !status[14] && value == 0, "checker not back at zero errors on the restored link");
    close_case("checker_dead_link", failed_before);

    // serpentine walk at the waits of SCAN_SETTLE, here shorter than at reset
    failed_before = failures;
    write(REG_SCAN_SETTLE, 16'h2014);
    read(REG_SCAN_SETTLE, value);
    expect_true(value == 16'h2014, "SCAN_SETTLE not read back");
    point_count = 0;
    recording   = 1'b1;
    scan(40000, result, finished);
    recording   = 1'b0;
    report_scan(result);
    expect_true(finished && int'(result[6:0]) >= height_p - 2 && int'(result[6:0]) <= height_p + 2,
                "height moved with the shorter waits");
    upper_points = 0;
    lower_points = 0;
    for (int k = 0; k < point_count; k++) begin
      if (point_code[k] > 0) begin
        expect_true(lower_points == 0 && point_code[k] == k + 1, "upper half not walked up from code 1");
        expect_true(point_move[k] <= 2 && point_rest[k] == 4 * 20 + DISCARD_WORDS + 1,
                    "upper point not one code on after the short wait");
        upper_points++;
      end else begin
        expect_true(point_code[k] == -1 - lower_points, "lower half not walked down from code -1");
        if (lower_points == 0)
          expect_true(point_move[k] > 2 && point_rest[k] == 4 * 32 + DISCARD_WORDS + 1,
                      "turn not followed by the long wait");
        else
          expect_true(point_move[k] <= 2 && point_rest[k] == 4 * 20 + DISCARD_WORDS + 1,
                      "lower point not one code on after the short wait");
        lower_points++;
      end
    end
    $display("  %0d points up and %0d down, waits of %0d and %0d words after the tap arrived", upper_points,
             lower_points, 4 * 20 + DISCARD_WORDS + 1, 4 * 32 + DISCARD_WORDS + 1);
    expect_true(upper_points >= 3 && lower_points >= 3 && upper_points + lower_points == point_count,
                "walk too short to show its order");
    write(REG_SCAN_SETTLE, 16'h5a28);
    close_case("scan_serpentine_and_wait", failed_before);

    // N moves under a fixed k: d follows, de-emphasis held
    failed_before = failures;
    write(REG_DEEMPHASIS, 16'd16);
    target_db = deemphasis_db(64, 16);
    for (code = 36; code <= 64; code++) begin
      write(REG_CODE_UP, 16'(code));
      write(REG_CODE_DOWN, 16'(code + 2 > 64 ? 64 : code + 2));
      words(2);
      expect_true(ones(tap) == post_legs(code, code + 2, 16), "tap count after a code step");
      if (code >= 40)
        expect_true(deemphasis_db(code, ones(tap)) > target_db - 0.6 &&
                    deemphasis_db(code, ones(tap)) < target_db + 0.6, "de-emphasis not held");
    end
    close_case("code_moves_fixed_fraction", failed_before);

    // register override stops the background loop
    failed_before = failures;
    restart_logic();
    write(REG_DEEMPHASIS, 16'd17);
    bring_up(16'h000b, reached);
    read_codes(base_up, base_down);
    write(REG_CODE_UP, 16'(base_up + 3));
    temperature = 100.0;
    words(4000);
    read(REG_STATUS, status);
    read_codes(code, base_down);
    expect_true(status[9] && code == base_up + 3, "loop moved a written code");
    temperature = 25.0;
    close_case("register_override", failed_before);

    // 25 to 125 C ramp with the supply falling 5%: codes follow, impedance
    // held, no PRBS31 error at the far end or at the checker
    failed_before = failures;
    restart_logic();
    write(REG_DEEMPHASIS, 16'd17);
    bring_up(16'h000b, reached);
    scan(40000, result, finished);
    words(400);
    write(REG_PRBS_ERRORS, 16'd0);
    measure = 1'b1;
    for (int step = 0; step <= 100; step++) begin
      temperature = 25.0 + step;
      supply      = 1.8 - 0.0009 * step;
      words(RAMP_WORDS / 100);
      if (step % 20 == 0) begin
        read_codes(base_up, base_down);
        $display("  %.0f C, %.3f V: codes %0d up, %0d down, %.1f and %.1f ohm", temperature, supply,
                 base_up, base_down, zout_up(base_up), zout_down(base_down));
      end
    end
    words(2000);
    measure = 1'b0;
    read_codes(base_up, base_down);
    expect_true(base_up >= balance_up() - 2.0 && base_up <= balance_up() + 2.0, "pull-up did not follow the ramp");
    read(REG_STATUS, status);
    read(REG_PRBS_ERRORS, value);
    $display("  impedance %.1f to %.1f ohm; far end %0d PRBS31 errors in %0d bits; checker %0d errors, locked %0d; frozen %0d",
             zout_lowest, zout_highest, far_errors, far_bits, value, status[10], status[8]);
    expect_true(zout_lowest >= 45.0 && zout_highest <= 55.0, "impedance left 45 to 55 ohm");
    expect_true(far_errors == 0 && far_bits > 16 * RAMP_WORDS, "far-end PRBS31 errors in the ramp");
    expect_true(!status[8], "ramp froze the codes");
    expect_true(status[10] && value == 0, "checker errors in the ramp");
    temperature = 25.0;
    supply      = 1.8;
    close_case("temperature_ramp", failed_before);

    // precision resistor lost in traffic: codes freeze inside the window
    failed_before = failures;
    restart_logic();
    bring_up(16'h000b, reached);
    read_codes(base_up, base_down);
    rzq_open = 1'b1;
    words(3000);
    read(REG_STATUS, status);
    read_codes(code, value);
    expect_true(status[8], "codes not frozen");
    expect_true(code >= base_up - 16 && code < base_up, "pull-up left its window");
    words(1000);
    read_codes(height_p, width_p);
    expect_true(height_p == code && width_p == value, "codes moved after the freeze");
    rzq_open = 1'b0;
    close_case("resistor_lost_in_traffic", failed_before);

    // Retrain on a warm die with the background loop left on: cold bring-up,
    // drift of several codes, a second bring-up, then more drift the same way.
    failed_before = failures;
    restart_logic();
    write(REG_DEEMPHASIS, 16'd17);
    temperature = -40.0;
    supply      = 1.89;
    bring_up(16'h000b, reached);
    read_codes(base_up, base_down);
    for (int step = 0; step <= 80; step++) begin
      temperature = -40.0 + step;
      supply      = 1.89 - 0.001125 * step;
      words(100);
    end
    read_codes(code, value);
    $display("  -40 C bring-up at %0d up, %0d down; at 40 C the loop holds %0d up, %0d down", base_up, base_down,
             code, value);
    expect_true(code >= balance_up() - 2.0 && code <= balance_up() + 2.0, "loop did not follow the first drift");
    write(REG_CONTROL, 16'h000a);
    words(4);
    bring_up(16'h000b, reached);
    read_codes(base_up, base_down);
    moves_before = loop_moves;
    for (int step = 0; step <= 85; step++) begin
      temperature = 40.0 + step;
      supply      = 1.80 - 0.00105 * step;
      words(100);
    end
    words(1000);
    read_codes(code, value);
    read(REG_STATUS, status);
    $display("  retrain at 40 C: %0d up, %0d down; at 125 C %0d up, %0d down after %0d moves, frozen %0d",
             base_up, base_down, code, value, loop_moves - moves_before, status[8]);
    expect_true(reached && !status[8], "loop frozen after the retrain");
    expect_true(stale_loop == 0 && bringups_taken >= 2, "loop state kept through a bring-up");
    expect_true(loop_moves - moves_before >= 3, "loop did not track after the retrain");
    expect_true(code >= balance_up() - 2.0 && code <= balance_up() + 2.0, "pull-up off the balance after the retrain");
    expect_true(zout_up(code) >= 45.0 && zout_up(code) <= 55.0 && zout_down(value) >= 45.0 && zout_down(value) <= 55.0,
                "impedance after the retrain");
    temperature = 25.0;
    supply      = 1.8;
    close_case("retrain_with_drift", failed_before);

    // checks at every word
    failed_before = failures;
    expect_true(violations == violations_at_reset, "assertions of the model failed");
    expect_true(checks > 100000, "too few checks");
    close_case("every_word", failed_before);

    $display("checks %0d", checks);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
