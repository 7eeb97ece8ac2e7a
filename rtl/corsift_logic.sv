`timescale 1ns / 1ps

// Logic of the slice: word source and 16:8 stage, registers, bring-up
// sequence, impedance calibration with its tap map, and the eye monitor's
// trim, scan and PRBS checker. Everything runs on clk_word except the 16:8
// stage on clk250, which takes each word at the clk250 edge half a word
// after the word clock so the crossing never races a shared edge.
module corsift_logic
  import lane_pkg::*;
(
  input  logic        clk250,
  input  logic        clk_word,
  input  logic        rst,

  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_write,
  output logic [15:0] bus_rdata,

  input  logic [15:0] word_in,
  output logic [7:0]  main,
  output logic [7:0]  post,

  output logic [63:0] up,
  output logic [63:0] down,
  output logic [63:0] tap,
  output logic        cal_branch,
  output logic        cal_null,
  output logic [5:0]  cal_trim,
  input  logic        cal_above,

  output logic [1:0]  sense_sel,
  output logic [7:0]  tap_index,
  output logic        sampler_lower,
  output logic [3:0]  phase_sel,
  output logic        phase_gate,
  output logic        decim_restart,
  input  logic        scan_bit
);

  // reset: asserted at once, released on each clock
  logic [1:0] rst_word_sync;
  logic [1:0] rst_fast_sync;
  logic       rst_word;
  logic       rst_fast;

  always_ff @(posedge clk_word or posedge rst)
    if (rst)
      rst_word_sync <= 2'b11;
    else
      rst_word_sync <= {rst_word_sync[0], 1'b0};

  always_ff @(posedge clk250 or posedge rst)
    if (rst)
      rst_fast_sync <= 2'b11;
    else
      rst_fast_sync <= {rst_fast_sync[0], 1'b0};

  assign rst_word = rst_word_sync[1];
  assign rst_fast = rst_fast_sync[1];

  // registers
  logic [15:0] control;
  logic [5:0]  fraction;
  logic [15:0] scan_window;
  logic [15:0] scan_dwell;
  logic [15:0] timeout;
  logic [15:0] scan_settle;
  logic        write_code_up;
  logic        write_code_down;
  logic        write_trim;
  logic        write_comparator_trim;
  logic        clear_errors;
  logic        scan_request;
  logic [15:0] status;

  // blocks
  step_t       step;
  logic        step_start;
  step_t       failed_step;
  logic        failed_timeout;
  logic [6:0]  code_up;
  logic [6:0]  code_down;
  logic [6:0]  post_legs;
  logic        cal_done;
  logic        cal_fail;
  logic        calibrated;
  logic        frozen;
  logic        stopped;
  logic signed [5:0] comparator_trim;
  logic signed [5:0] trim_upper;
  logic signed [5:0] trim_lower;
  logic        trim_done;
  logic        trim_fail;
  logic        scan_busy;
  logic        scan_done;
  logic        scan_empty;
  logic [15:0] scan_result;
  logic [15:0] scan_centre;
  logic        centred;
  logic        recentred;
  logic        at_centre;
  logic        decision;
  logic        locked;
  logic        lost;
  logic [15:0] prbs_errors;
  logic [15:0] word;
  source_t     source;

  logic [1:0] source_field;

  assign source_field = control[CONTROL_SOURCE +: 2];

  always_comb
    case (source_field)
      2'd0:    source = SOURCE_PRBS7;
      2'd1:    source = SOURCE_PRBS31;
      default: source = SOURCE_FIXED;
    endcase

  // step decodes
  logic in_trim;
  logic in_traffic;
  logic step_done;
  logic step_fail;
  logic checker_run;
  logic checker_live;

  assign in_trim    = (step == STEP_TRIM);
  assign in_traffic = (step == STEP_TRAFFIC);
  assign step_done  = in_trim ? trim_done : cal_done;
  assign step_fail  = in_trim ? trim_fail : cal_fail;

  // The checker holds while the scan has the sampler away from the centre
  // of pad_p, and starts over when the scan moves the centre, since the
  // kept bit may have moved with it.
  assign checker_run  = in_traffic && centred && !recentred;
  assign checker_live = checker_run && at_centre && (sense_sel == SENSE_PAD_P);

  assign status = {1'b0, lost, scan_empty, scan_done, scan_busy, locked, stopped, frozen,
                   calibrated, failed_timeout, failed_step, step};

  register_block registers (
    .clk                   (clk_word),
    .rst                   (rst_word),
    .bus_addr              (bus_addr),
    .bus_wdata             (bus_wdata),
    .bus_write             (bus_write),
    .bus_rdata             (bus_rdata),
    .control               (control),
    .fraction              (fraction),
    .scan_window           (scan_window),
    .scan_dwell            (scan_dwell),
    .timeout               (timeout),
    .scan_settle           (scan_settle),
    .write_code_up         (write_code_up),
    .write_code_down       (write_code_down),
    .write_trim            (write_trim),
    .write_comparator_trim (write_comparator_trim),
    .clear_errors          (clear_errors),
    .scan_request          (scan_request),
    .status                (status),
    .code_up               (code_up),
    .code_down             (code_down),
    .trim_upper            (trim_upper),
    .trim_lower            (trim_lower),
    .scan_result           (scan_result),
    .prbs_errors           (prbs_errors),
    .comparator_trim       (comparator_trim),
    .scan_centre           (scan_centre)
  );

  bringup_sequencer sequencer (
    .clk            (clk_word),
    .rst            (rst_word),
    .enable         (control[CONTROL_ENABLE]),
    .timeout        (timeout),
    .step_done      (step_done),
    .step_fail      (step_fail),
    .step           (step),
    .step_start     (step_start),
    .failed_step    (failed_step),
    .failed_timeout (failed_timeout)
  );

  impedance_cal calibration (
    .clk        (clk_word),
    .rst        (rst_word),
    .step       (step),
    .step_start (step_start),
    .background (control[CONTROL_BACKGROUND]),
    .cal_above  (cal_above),
    .write_up   (write_code_up),
    .write_down (write_code_down),
    .write_trim (write_comparator_trim),
    .wdata      (bus_wdata),
    .code_up    (code_up),
    .code_down  (code_down),
    .cal_branch (cal_branch),
    .cal_null   (cal_null),
    .cal_trim   (comparator_trim),
    .done       (cal_done),
    .fail       (cal_fail),
    .calibrated (calibrated),
    .frozen     (frozen),
    .stopped    (stopped)
  );

  assign cal_trim = comparator_trim;

  tap_map taps (
    .code_up   (code_up),
    .code_down (code_down),
    .fraction  (fraction),
    .post_legs (post_legs)
  );

  scan_controller scan (
    .clk           (clk_word),
    .rst           (rst_word),
    .active        (in_trim || in_traffic),
    .trim_start    (step_start && in_trim),
    .scan_start    (scan_request && in_traffic),
    .scan_pad      (control[CONTROL_SCAN_PAD]),
    .scan_bit      (scan_bit),
    .word_sent     (word),
    .window        (scan_window),
    .dwell         (scan_dwell),
    .settle        (scan_settle),
    .write_trim    (write_trim),
    .wdata         (bus_wdata),
    .sense_sel     (sense_sel),
    .tap_index     (tap_index),
    .sampler_lower (sampler_lower),
    .phase_sel     (phase_sel),
    .phase_gate    (phase_gate),
    .decim_restart (decim_restart),
    .trim_upper    (trim_upper),
    .trim_lower    (trim_lower),
    .trim_done     (trim_done),
    .trim_fail     (trim_fail),
    .busy          (scan_busy),
    .scan_done     (scan_done),
    .scan_empty    (scan_empty),
    .result        (scan_result),
    .centre        (scan_centre),
    .centred       (centred),
    .recentred     (recentred),
    .at_centre     (at_centre),
    .decision      (decision)
  );

  prbs_checker prbs_check (
    .clk      (clk_word),
    .rst      (rst_word),
    .run      (checker_run),
    .live     (checker_live),
    .received (decision),
    .source   (source),
    .clear    (clear_errors),
    .locked   (locked),
    .lost     (lost),
    .errors   (prbs_errors)
  );

  // Leg enables and tap selects leave together, one word after the codes,
  // so the tap count always belongs to the codes beside it.
  always_ff @(posedge clk_word or posedge rst_word) begin
    if (rst_word) begin
      up   <= '0;
      down <= '0;
      tap  <= '0;
    end else
      for (int leg = 0; leg < LEGS; leg++) begin
        up[leg]   <= (7'(leg) < code_up);
        down[leg] <= (7'(leg) < code_down);
        tap[leg]  <= (7'(leg) < post_legs);
      end
  end

  // word source
  prbs_gen generator (
    .clk        (clk_word),
    .rst        (rst_word),
    .advance    (1'b1),
    .source     (source),
    .fixed_word (word_in),
    .word       (word)
  );

  // The word clock's parity is taken on the falling edge of clk250, which no
  // word clock edge shares; it differs from its copy one rising edge later
  // exactly at the rising edge half a word after the word clock.
  logic word_parity;
  logic parity_fall;
  logic parity_rise;
  logic load;

  always_ff @(posedge clk_word or posedge rst_word)
    if (rst_word)
      word_parity <= 1'b0;
    else
      word_parity <= ~word_parity;

  always_ff @(negedge clk250 or posedge rst_fast)
    if (rst_fast)
      parity_fall <= 1'b0;
    else
      parity_fall <= word_parity;

  always_ff @(posedge clk250 or posedge rst_fast)
    if (rst_fast)
      parity_rise <= 1'b0;
    else
      parity_rise <= parity_fall;

  assign load = parity_fall ^ parity_rise;

  serial_16to8 serializer (
    .clk  (clk250),
    .rst  (rst_fast),
    .word (word),
    .load (load),
    .main (main),
    .post (post)
  );

endmodule
