`timescale 1ns / 1ps

package lane_pkg;

  // data source select
  typedef enum logic [1:0] {
    SOURCE_PRBS7  = 2'd0,
    SOURCE_PRBS31 = 2'd1,
    SOURCE_FIXED  = 2'd2
  } source_t;

endpackage
