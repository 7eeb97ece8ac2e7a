`timescale 1ns / 1ps

// Reset test of corsift_logic: outputs known from reset on, clocked or not
module tb_corsift_reset;
  import lane_pkg::*;

  parameter int WORDS = 3000;

  logic        clk250    = 1'b0;
  logic        clk_word  = 1'b0;
  logic        rst       = 1'b0;
  logic        running   = 1'b0;
  logic [3:0]  bus_addr  = '0;
  logic [15:0] bus_wdata = '0;
  logic        bus_write = 1'b0;
  logic [15:0] word_in   = 16'h35ca;
  logic        cal_above = 1'b0;
  logic        scan_bit  = 1'b0;
  logic [15:0] noise     = 16'hace1;

  logic [15:0] bus_rdata;
  logic [7:0]  main;
  logic [7:0]  post;
  logic [63:0] up;
  logic [63:0] down;
  logic [63:0] tap;
  logic        cal_branch;
  logic        cal_null;
  logic [5:0]  cal_trim;
  logic [1:0]  sense_sel;
  logic [7:0]  tap_index;
  logic        sampler_lower;
  logic [3:0]  phase_sel;
  logic        phase_gate;
  logic        decim_restart;

  corsift_logic dut (.*);

  localparam int OUTPUTS = 15;
  string names [OUTPUTS] = '{"bus_rdata", "main", "post", "up", "down", "tap", "cal_branch",
                              "cal_null", "cal_trim", "sense_sel", "tap_index", "sampler_lower",
                              "phase_sel", "phase_gate", "decim_restart"};
  logic [OUTPUTS-1:0] unknown = '0;
  int checks = 0;

  task automatic check(input string moment);
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(bus_rdata), $isunknown(main), $isunknown(post), $isunknown(up),
           $isunknown(down), $isunknown(tap), $isunknown(cal_branch), $isunknown(cal_null),
           $isunknown(cal_trim), $isunknown(sense_sel), $isunknown(tap_index),
           $isunknown(sampler_lower), $isunknown(phase_sel), $isunknown(phase_gate),
           $isunknown(decim_restart)};
    for (int index = 0; index < OUTPUTS; index++)
      if (now[OUTPUTS - 1 - index] && !unknown[OUTPUTS - 1 - index])
        $display("unknown %s at %0t ps, %s", names[index], $time, moment);
    unknown = unknown | now;
    checks++;
  endtask

  // clocks: clk_word rises with every other clk250 rising edge
  always begin
    wait (running);
    #2 clk250 = 1'b1;
    clk_word = ~clk_word;
    #2 clk250 = 1'b0;
  end

  // Comparator and sampler answers that let bring-up reach traffic, then
  // noise, so the scan runs through its states and finds no eye.
  always @(posedge clk_word) begin
    noise <= {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    if (cal_null)
      cal_above <= $signed(cal_trim) > -3;
    else if (cal_branch)
      cal_above <= $countones(down) < 40;
    else
      cal_above <= $countones(up) > 41;
    scan_bit <= (sense_sel == SENSE_MIDDLE) ? (tap_index < 8'd80) : noise[5];
  end

  always @(negedge clk250)
    if (running) check("clk250 low");
  always @(posedge clk250)
    #0.5 check("after clk250 rise");

  task automatic write(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk_word);
    bus_addr  = address;
    bus_wdata = value;
    bus_write = 1'b1;
    @(negedge clk_word);
    bus_write = 1'b0;
  endtask

  initial begin
    #0.5 rst = 1'b1;
    #0.5 check("reset, before any clock edge");
    running = 1'b1;
    repeat (4) @(posedge clk_word);
    #1 rst = 1'b0;
    repeat (8) @(posedge clk_word);

    // bring-up with de-emphasis and a scan request, so most paths move
    write(REG_DEEMPHASIS, 16'd17);
    write(REG_SCAN_DWELL, 16'd4);
    write(REG_CONTROL, 16'h0009);
    for (int word = 0; word < WORDS; word++) begin
      @(negedge clk_word);
      bus_addr = 4'(word % 14);
    end
    write(REG_CONTROL, 16'h0019);
    repeat (WORDS) @(posedge clk_word);
    bus_addr = REG_STATUS;
    repeat (2) @(posedge clk_word);
    #1 $display("status %04x", bus_rdata);

    $display("checks %0d", checks);
    $display("unknown_outputs %0d", $countones(unknown));
    $finish;
  end

endmodule
