`timescale 1ns / 1ps

// Post-tap leg count d = round(k N / 64) from the smaller of the two codes,
// capped so that N - 2d stays at least 18 and de-emphasis steps stay fine.
module tap_map
  import lane_pkg::*;
(
  input  logic [6:0] code_up,
  input  logic [6:0] code_down,
  input  logic [5:0] fraction,
  output logic [6:0] post_legs
);

  logic [6:0]  legs;
  logic [12:0] product;
  logic [6:0]  rounded;
  logic [6:0]  ceiling;

  assign legs    = (code_up < code_down) ? code_up : code_down;
  assign product = legs * fraction + 13'd32;
  assign rounded = product[12:6];

  // largest d with N - 2d >= 18
  assign ceiling = (legs >= 7'(TAP_MIN_MAIN)) ? (legs - 7'(TAP_MIN_MAIN)) >> 1 : 7'd0;

  assign post_legs = (rounded > ceiling) ? ceiling : rounded;

endmodule
