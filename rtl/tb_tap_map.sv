`timescale 1ns / 1ps

// Prints the tap map over the code and fraction ranges for a Python reference.
module tb_tap_map;

  logic [6:0] code_up;
  logic [6:0] code_down;
  logic [5:0] fraction;
  logic [6:0] post_legs;

  tap_map dut (.*);

  initial begin
    for (int up = 0; up <= 64; up++)
      for (int down = 0; down <= 64; down++)
        for (int k = 0; k < 64; k++) begin
          code_up   = 7'(up);
          code_down = 7'(down);
          fraction  = 6'(k);
          #1 $display("map %0d %0d %0d %0d", up, down, k, post_legs);
        end
    $finish;
  end

endmodule
