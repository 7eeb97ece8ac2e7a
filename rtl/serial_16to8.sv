`timescale 1ns / 1ps

// 16:8 stage on clk250, word taken at each load
module serial_16to8 (
  input  logic        clk,
  input  logic        rst,
  input  logic [15:0] word,
  input  logic        load,
  output logic [7:0]  main,
  output logic [7:0]  post
);

  logic [7:0] upper;
  logic [7:0] next_main;

  assign next_main = load ? word[7:0] : upper;

  // Post bit i is main bit i-1 of the same byte. Its bit 0 is the last main
  // bit of the byte before, which is still in main[7] at this edge.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      upper <= '0;
      main  <= '0;
      post  <= '0;
    end else begin
      if (load)
        upper <= word[15:8];
      main <= next_main;
      post <= {next_main[6:0], main[7]};
    end
  end

endmodule
