`timescale 1ns / 1ps

// Training at one corner: the logic brings the slice up on the model at the
// corner's own temperature and supply and we keep the codes it found. With
// +scan the logic then scans pad_p one phase code at a time. We note the
// first step the background loop takes from those codes, and last the model
// carries the transistor lane's own pattern on the found codes, with that
// step taken at a word boundary as the lane takes it.
module train_bench;
  import lane_pkg::*;

  // clk_word rises with every other clk250 rising edge
  logic clk250   = 1'b0;
  logic clk_word = 1'b0;
  initial forever begin
    #2 clk250 = 1'b1;
    clk_word = ~clk_word;
    #2 clk250 = 1'b0;
  end

  logic        rst = 1'b1;
  logic [3:0]  bus_addr = '0;
  logic [15:0] bus_wdata = '0;
  logic        bus_write = 1'b0;
  logic [15:0] word_in = '0;
  logic [15:0] bus_rdata;
  logic [7:0]  logic_main;
  logic [7:0]  logic_post;
  logic [63:0] logic_up;
  logic [63:0] logic_down;
  logic [63:0] logic_tap;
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

  corsift_logic logic_top (
    .main (logic_main),
    .post (logic_post),
    .up   (logic_up),
    .down (logic_down),
    .tap  (logic_tap),
    .*
  );

  // lane pattern: the transistor lane's own data path, alternating bits in reset
  logic       lane_rst = 1'b1;
  logic [7:0] lane_main;
  logic [7:0] lane_post;

  lane_logic #(.SOURCE(SOURCE_PRBS7)) pattern (
    .control ({lane_rst, clk250}),
    .data    ({lane_post, lane_main})
  );

  // the model takes the logic's bytes and codes, or the lane pattern on held codes
  logic        lane_drive = 1'b0;
  logic [63:0] held_up = '0;
  logic [63:0] held_down = '0;
  logic [63:0] held_tap = '0;
  logic [7:0]  main;
  logic [7:0]  post;
  logic [63:0] up;
  logic [63:0] down;
  logic [63:0] tap;

  assign main = lane_drive ? lane_main : logic_main;
  assign post = lane_drive ? lane_post : logic_post;
  assign up   = lane_drive ? held_up : logic_up;
  assign down = lane_drive ? held_down : logic_down;
  assign tap  = lane_drive ? held_tap : logic_tap;

  real         temperature = 25.0;
  real         supply = 1.8;
  logic        rzq_open = 1'b0;
  logic        measure = 1'b0;
  int          violations;
  longint      far_bits;
  longint      far_errors;
  logic        far_locked;
  longint      words;
  real         zout_lowest;
  real         zout_highest;
  real         eye_height;
  real         eye_width;

  corsift_model model (.*);

  // tap selects of the stepped codes, as the logic's own map gives them
  int         deemphasis = 17;
  logic [6:0] stepped_up;
  logic [6:0] stepped_down;
  logic [6:0] stepped_legs;

  tap_map stepped_taps (
    .code_up   (stepped_up),
    .code_down (stepped_down),
    .fraction  (6'(deemphasis)),
    .post_legs (stepped_legs)
  );

  task automatic write(input logic [3:0] address, input logic [15:0] value);
    @(posedge clk_word);
    #1;
    bus_addr  = address;
    bus_wdata = value;
    bus_write = 1'b1;
    @(posedge clk_word);
    #1;
    bus_write = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] value);
    @(posedge clk_word);
    #1;
    bus_addr = address;
    repeat (2) @(posedge clk_word);
    #1;
    value = bus_rdata;
  endtask

  function automatic logic [63:0] thermometer(int count);
    return (count >= 64) ? '1 : (64'(1) << count) - 64'(1);
  endfunction

  // scan points: errors and ones of every threshold point the scan visits
  // (state LEVEL of the scan controller)
  localparam logic [3:0] SCAN_LEVEL = 4'd9;
  int point_ones = 0;
  int point_seen = 0;

  always @(posedge clk_word) begin
    if (logic_top.scan.state == SCAN_LEVEL && logic_top.scan.valid) begin
      point_ones += int'(logic_top.scan.decision);
      point_seen++;
      if (logic_top.scan.last_decision) begin
        $display("scan_point %0d %0d %0d %0d %0d %0d", logic_top.scan.phase_sel, logic_top.scan.code,
                 logic_top.scan.tap_index, logic_top.scan.tally_next, point_ones, point_seen);
        point_ones = 0;
        point_seen = 0;
      end
    end else begin
      point_ones = 0;
      point_seen = 0;
    end
  end

  initial begin
    logic [15:0] status;
    logic [15:0] value;
    logic [15:0] control;
    automatic int waited = 0;
    automatic int bringup_limit = 40000;
    automatic int step_limit = 2048;
    automatic int step_word = 4;
    automatic int pattern_words = 14;
    automatic bit scan = 0;
    int          code_up;
    int          code_down;
    int          post_legs;
    int          moved_up;
    int          moved_down;
    int          step_code;
    int          step_direction;

    void'($value$plusargs("deemphasis=%d", deemphasis));
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("supply=%f", supply));
    void'($value$plusargs("step_word=%d", step_word));
    scan = $test$plusargs("scan");

    // reset, then bring-up with PRBS7 and the background loop off
    repeat (4) @(posedge clk_word);
    #1 rst = 1'b0;
    repeat (4) @(posedge clk_word);
    write(REG_DEEMPHASIS, 16'(deemphasis));
    control = 16'h0001 | (16'(SOURCE_PRBS7) << CONTROL_SOURCE);
    write(REG_CONTROL, control);
    do begin
      repeat (64) @(posedge clk_word);
      waited += 64;
      read(REG_STATUS, status);
    end while (status[2:0] != STEP_TRAFFIC && status[2:0] != STEP_FAILED && waited < bringup_limit);

    $display("bringup_words = %0d", words);
    if (status[2:0] != STEP_TRAFFIC) begin
      $display("train_bench: bring-up ended in step %0d (failed step %0d, time-out %0d)",
               status[2:0], status[5:3], status[6]);
      $finish;
    end
    read(REG_CODE_UP, value);
    code_up = value;
    read(REG_CODE_DOWN, value);
    code_down = value;
    post_legs = $countones(logic_tap);
    $display("code_up = %0d", code_up);
    $display("code_down = %0d", code_down);
    $display("post_legs = %0d", post_legs);
    read(REG_TRIM, value);
    $display("trim_upper = %0d", $signed(value[5:0]));
    $display("trim_lower = %0d", $signed(value[13:8]));

    // margin scan of pad_p, one phase code a scan
    if (scan) begin
      for (int phase = 0; phase < 16; phase++) begin
        automatic bit finished = 0;
        write(REG_SCAN_WINDOW, 16'h4000 | 16'(phase << 4) | 16'(phase));
        write(REG_CONTROL, control | (16'h0001 << CONTROL_SCAN));
        for (int poll = 0; poll < 640 && !finished; poll++) begin
          repeat (61) @(posedge clk_word);
          read(REG_STATUS, status);
          finished = !status[11] && status[12];
        end
        read(REG_SCAN_RESULT, value);
        $display("scan_phase %0d %0d %0d %0d", phase, finished, status[13], value);
      end
    end

    // first step of the background loop from the found codes
    write(REG_CONTROL, control | (16'h0001 << CONTROL_BACKGROUND));
    step_code = -1;
    step_direction = 0;
    for (int poll = 0; poll < step_limit / 8 && step_code < 0; poll++) begin
      repeat (2) @(posedge clk_word);
      read(REG_CODE_UP, value);
      moved_up = value;
      read(REG_CODE_DOWN, value);
      moved_down = value;
      if (moved_up != code_up) begin
        step_code = 0;
        step_direction = moved_up - code_up;
      end else if (moved_down != code_down) begin
        step_code = 1;
        step_direction = moved_down - code_down;
      end
    end
    $display("step_code = %0d", step_code);
    $display("step_direction = %0d", step_direction);

    // Lane pattern on the found codes. Zero bytes hold long past the pulse
    // response first, as the lane starts from a settled line. The lane
    // logic leaves reset so that the first byte of the sequence is the first
    // byte of a model word (bench clock edges counted through its reset
    // synchroniser).
    stepped_up   = 7'(code_up + ((step_code == 0) ? step_direction : 0));
    stepped_down = 7'(code_down + ((step_code == 1) ? step_direction : 0));
    @(posedge clk_word);
    #1;
    held_up    = thermometer(code_up);
    held_down  = thermometer(code_down);
    held_tap   = thermometer(post_legs);
    lane_drive = 1'b1;
    repeat (8) @(posedge clk_word);
    #1 measure = 1'b1;
    repeat (2) @(posedge clk_word);
    #1 lane_rst = 1'b0;

    // word 0 of the sequence starts at the third word clock edge from here
    repeat (3 + step_word) @(posedge clk_word);
    #1;
    held_up   = thermometer(int'(stepped_up));
    held_down = thermometer(int'(stepped_down));
    held_tap  = thermometer(int'(stepped_legs));
    $display("post_legs_stepped = %0d", stepped_legs);
    repeat (pattern_words - step_word) @(posedge clk_word);
    #1 measure = 1'b0;
    @(posedge clk_word);

    $display("model_assertion_failures = %0d", violations);
    $finish;
  end

endmodule
