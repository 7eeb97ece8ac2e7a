`timescale 1ns / 1ps

// Drift ramp: the logic brings the slice up on the model at 25 C and 1.8 V,
// then carries PRBS31 with the background calibration on while the die goes
// to 125 C and the supply to 1.71 V.
module drift_bench;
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

  corsift_logic logic_top (.*);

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

  // ramp settings
  int  deemphasis = 17;
  int  ramp_words = 65536;
  int  settle_words = 256;
  int  hold_words = 512;
  real temp_start = 25.0;
  real temp_end = 125.0;
  real supply_start = 1.8;
  real supply_end = 1.71;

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

  initial begin
    logic [15:0] status;
    logic [15:0] code;
    automatic int waited = 0;
    automatic int bringup_limit = 40000;
    int          up_start;
    int          down_start;
    real         progress;

    void'($value$plusargs("deemphasis=%d", deemphasis));
    void'($value$plusargs("ramp_words=%d", ramp_words));
    void'($value$plusargs("temp_start=%f", temp_start));
    void'($value$plusargs("temp_end=%f", temp_end));
    void'($value$plusargs("supply_start=%f", supply_start));
    void'($value$plusargs("supply_end=%f", supply_end));
    temperature = temp_start;
    supply = supply_start;

    // reset, then bring-up with PRBS31 and the background loop on
    // The logic leaves reset two word clocks after rst falls.
    repeat (4) @(posedge clk_word);
    #1 rst = 1'b0;
    repeat (4) @(posedge clk_word);
    write(REG_DEEMPHASIS, 16'(deemphasis));
    write(REG_CONTROL, 16'h0001 | (16'(SOURCE_PRBS31) << CONTROL_SOURCE) | (16'h0001 << CONTROL_BACKGROUND));
    read(REG_DEEMPHASIS, code);
    $display("deemphasis_k64 = %0d", code);

    do begin
      repeat (64) @(posedge clk_word);
      waited += 64;
      read(REG_STATUS, status);
    end while (status[2:0] != STEP_TRAFFIC && status[2:0] != STEP_FAILED && waited < bringup_limit);

    $display("bringup_words = %0d", words);
    $display("bringup_status = %0d", status);
    if (status[2:0] != STEP_TRAFFIC) begin
      $display("drift_bench: bring-up ended in step %0d (failed step %0d, time-out %0d)",
               status[2:0], status[5:3], status[6]);
      $finish;
    end
    read(REG_CODE_UP, code);
    up_start = code;
    read(REG_CODE_DOWN, code);
    down_start = code;
    $display("code_up_bringup = %0d", up_start);
    $display("code_down_bringup = %0d", down_start);

    // ramp, with the far end checked from its first word to the end of the hold
    repeat (settle_words) @(posedge clk_word);
    #1 measure = 1'b1;
    for (int word = 0; word <= ramp_words; word++) begin
      progress = real'(word) / ramp_words;
      temperature = temp_start + (temp_end - temp_start) * progress;
      supply = supply_start + (supply_end - supply_start) * progress;
      @(posedge clk_word);
      #1;
    end
    repeat (hold_words) @(posedge clk_word);
    #1 measure = 1'b0;

    read(REG_STATUS, status);
    read(REG_CODE_UP, code);
    $display("code_up_end = %0d", code);
    read(REG_CODE_DOWN, code);
    $display("code_down_end = %0d", code);
    $display("end_status = %0d", status);
    $display("calibration_frozen = %0d", status[8]);
    $display("drift_zout_lowest_ohm = %.3f", zout_lowest);
    $display("drift_zout_highest_ohm = %.3f", zout_highest);
    $display("drift_prbs31_errors = %0d", far_errors);
    $display("drift_prbs31_bits = %0d", far_bits);
    $display("drift_eye_height_mv = %.2f", eye_height * 1.0e3);
    $display("drift_eye_width_ui = %.4f", eye_width);
    $display("model_assertion_failures = %0d", violations);
    $finish;
  end

endmodule
