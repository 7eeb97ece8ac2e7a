`timescale 1ns / 1ps

// Prints the bytes held in reset and every byte after its release for tests/test_rtl.py to check.
module tb_lane_logic;
  import lane_pkg::*;

  parameter int          SOURCE     = 0;
  parameter int          BYTES      = 300;
  parameter logic [15:0] FIXED_WORD = 16'h35ca;

  logic        clk250 = 1'b0;
  logic        rst    = 1'b0;
  logic [15:0] data;
  int          unknowns = 0;

  lane_logic #(
    .SOURCE     (source_t'(SOURCE)),
    .FIXED_WORD (FIXED_WORD)
  ) dut (
    .control ({rst, clk250}),
    .data    (data)
  );

  always #2 clk250 = ~clk250;

  // Outputs must be known from the reset edge on, with no clock edge yet.
  always @(data)
    if ($time > 0 && $isunknown(data))
      unknowns++;

  initial begin
    #0.5 rst = 1'b1;
    #0.5;
    if ($isunknown(data)) unknowns++;
    repeat (3) @(posedge clk250);
    $display("reset %02x %02x", data[7:0], data[15:8]);
    #1 rst = 1'b0;
    for (int index = 0; index < BYTES; index++) begin
      @(posedge clk250);
      #1 $display("byte %0d %02x %02x", index, data[7:0], data[15:8]);
    end
    $display("unknowns %0d", unknowns);
    $finish;
  end

endmodule
