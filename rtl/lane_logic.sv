`timescale 1ns / 1ps

// This is the data path that the analog lane co-simulates. A PRBS7 or PRBS31
// generator, or a fixed word, makes a 16-bit word every other clk250 cycle, and
// the 16:8 stage sends it as main[7:0], bit 0 first, with post[7:0] carrying the
// same stream one bit later. The word boundary counts from reset release, and
// the ports are single vectors because Verilator's co-simulation reorders ports.
module lane_logic
  import lane_pkg::*;
#(
  parameter source_t     SOURCE     = SOURCE_PRBS7,
  parameter logic [15:0] FIXED_WORD = 16'h00ff
) (
  input  logic [1:0]  control,  // {rst, clk250}
  output logic [15:0] data      // {post, main}
);

  logic       clk250;
  logic       rst;
  logic [1:0] rst_sync;
  logic       rst_local;
  logic       phase;
  logic       load;
  logic [15:0] word;
  logic [7:0] main;
  logic [7:0] post;

  assign clk250 = control[0];
  assign rst    = control[1];

  // Reset is asserted at once and released on clk250, so no flop sees the
  // release close to an edge.
  always_ff @(posedge clk250 or posedge rst) begin
    if (rst)
      rst_sync <= 2'b11;
    else
      rst_sync <= {rst_sync[0], 1'b0};
  end
  assign rst_local = rst_sync[1];

  // word every other cycle
  always_ff @(posedge clk250 or posedge rst_local) begin
    if (rst_local)
      phase <= 1'b0;
    else
      phase <= ~phase;
  end
  assign load = ~phase;

  prbs_gen generator (
    .clk        (clk250),
    .rst        (rst_local),
    .advance    (load),
    .source     (SOURCE),
    .fixed_word (FIXED_WORD),
    .word       (word)
  );

  serial_16to8 serializer (
    .clk  (clk250),
    .rst  (rst_local),
    .word (word),
    .load (load),
    .main (main),
    .post (post)
  );

  assign data = {post, main};

endmodule
