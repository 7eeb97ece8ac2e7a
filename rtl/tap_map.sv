`timescale 1ns / 1ps

// Post-tap leg count d = round(k N / 64), with N the smaller of the two codes.
// The differential de-emphasis follows the mean of the codes, so the cap keeps
// the mean less 2d at least 18, which holds every step under 1 dB. The smaller
// code less 2d stays at least 12 as well, for codes written far apart.
module tap_map
  import lane_pkg::*;
(
  input  logic [6:0] code_up,
  input  logic [6:0] code_down,
  input  logic [5:0] fraction,
  output logic [6:0] post_legs
);

  logic [6:0]  legs;
  logic [7:0]  total;
  logic [12:0] product;
  logic [6:0]  rounded;
  logic [7:0]  mean_ceiling;
  logic [6:0]  side_ceiling;
  logic [6:0]  ceiling;

  assign legs    = (code_up < code_down) ? code_up : code_down;
  assign total   = code_up + code_down;
  assign product = legs * fraction + 13'd32;
  assign rounded = product[12:6];

  // largest d with (up + down)/2 - 2d >= 18 and min(up, down) - 2d >= 12
  assign mean_ceiling = (total >= 8'(2 * TAP_MIN_MAIN)) ? (total - 8'(2 * TAP_MIN_MAIN)) >> 2 : 8'd0;
  assign side_ceiling = (legs >= 7'(TAP_MIN_SIDE)) ? (legs - 7'(TAP_MIN_SIDE)) >> 1 : 7'd0;
  assign ceiling      = (mean_ceiling[6:0] < side_ceiling) ? mean_ceiling[6:0] : side_ceiling;

  assign post_legs = (rounded > ceiling) ? ceiling : rounded;

endmodule
