`timescale 1ns / 1ps

// Shared types, register map and limits of the slice logic.
//
// Registers sit on the 16-bit bus in the word-clock domain. A write takes one
// word clock, and bus_rdata shows the register at bus_addr one word later.
//
// | Addr | Register        | Access | Reset  | Bits                                                          |
// |------|-----------------|--------|--------|---------------------------------------------------------------|
// | 0    | CONTROL         | rw     | 0x0008 | 0 enable (runs bring-up), 2:1 source (0 PRBS7, 1 PRBS31,      |
// |      |                 |        |        | 2 word_in), 3 background calibration, 4 scan start (write 1,  |
// |      |                 |        |        | reads 0), 5 scan pad (0 pad_p, 1 pad_n)                       |
// | 1    | STATUS          | r      | 0x0000 | 2:0 step, 5:3 failed step, 6 failed by time-out, 7 calibration|
// |      |                 |        |        | done, 8 calibration frozen, 9 loop stopped by a code write,   |
// |      |                 |        |        | 10 checker locked, 11 scan busy, 12 scan done, 13 scan found  |
// |      |                 |        |        | no open phase, 14 checker lost its lock since PRBS_ERRORS was |
// |      |                 |        |        | last written (sticky); steps as step_t below                  |
// | 2    | DEEMPHASIS      | rw     | 0x0000 | 5:0 post-tap fraction k in 64ths                              |
// | 3    | CODE_UP         | rw     | 0x0000 | 6:0 pull-up code, 0 to 64; a write stops the background loop  |
// |      |                 |        |        | until CONTROL bit 3 is cleared and set again                  |
// | 4    | CODE_DOWN       | rw     | 0x0000 | 6:0 pull-down code, as CODE_UP                                |
// | 5    | TRIM            | rw     | 0x0000 | 5:0 NMOS-input sampler, 13:8 PMOS-input sampler, signed half  |
// |      |                 |        |        | steps of the ladder                                           |
// | 6    | SCAN_WINDOW     | rw     | 0x40f0 | 3:0 first phase, 7:4 last phase, 14:8 threshold limit (codes) |
// | 7    | SCAN_DWELL      | rw     | 0x0040 | decisions per scan point (0 acts as 1)                        |
// | 8    | SCAN_RESULT     | r      | 0x0000 | 6:0 eye height (threshold codes with no error), 10:7 width    |
// |      |                 |        |        | (phase codes keeping one bit), 14:11 centre offset (signed    |
// |      |                 |        |        | codes), 15 clipped                                            |
// | 9    | PRBS_ERRORS     | r, w0  | 0x0000 | saturating error count of the checker, counted on after a     |
// |      |                 |        |        | loss of lock; any write clears it and STATUS bit 14           |
// | 10   | TIMEOUT         | rw     | 0x4000 | time-out of each bring-up step, in words                      |
// | 11   | COMPARATOR_TRIM | rw     | 0x0000 | 5:0 calibration comparator trim, signed                       |
// | 12   | SCAN_CENTRE     | r      | 0x0000 | 3:0 centre phase, 10:4 bit compared at the centre, 16 j + i   |
// |      |                 |        |        | for bit i of the word sent j words back                       |
// | 13   | SCAN_SETTLE     | rw     | 0x5a28 | ladder settling before decisions count, in units of 4 words:  |
// |      |                 |        |        | 7:0 after a move of one code or less, 15:8 after a larger one |
//
// The scan controller walks the ladder tap one code a word and waits from
// its arrival. The held tap settles slowest onto the middle, with a time
// constant of about 390 ns at ss. SCAN_SETTLE's reset values are the slow
// corner's times to a tenth of a half step plus a fifth: 1.06 us after one
// code (40 units, 1.28 us) and 2.39 us after the largest move the controller
// makes, the turn of a clipped column from the ladder top to code -1 (90
// units, 2.88 us). TIMEOUT covers the slowest trim at these waits, both
// samplers stepped to the ends of their range (about 12,200 words).
package lane_pkg;

  // data source select
  typedef enum logic [1:0] {
    SOURCE_PRBS7  = 2'd0,
    SOURCE_PRBS31 = 2'd1,
    SOURCE_FIXED  = 2'd2
  } source_t;

  // bring-up steps, as STATUS reports them
  typedef enum logic [2:0] {
    STEP_RESET    = 3'd0,
    STEP_NULL     = 3'd1,
    STEP_PULLUP   = 3'd2,
    STEP_PULLDOWN = 3'd3,
    STEP_TRIM     = 3'd4,
    STEP_TRAFFIC  = 3'd5,
    STEP_FAILED   = 3'd6
  } step_t;

  // register addresses
  localparam logic [3:0] REG_CONTROL         = 4'd0;
  localparam logic [3:0] REG_STATUS          = 4'd1;
  localparam logic [3:0] REG_DEEMPHASIS      = 4'd2;
  localparam logic [3:0] REG_CODE_UP         = 4'd3;
  localparam logic [3:0] REG_CODE_DOWN       = 4'd4;
  localparam logic [3:0] REG_TRIM            = 4'd5;
  localparam logic [3:0] REG_SCAN_WINDOW     = 4'd6;
  localparam logic [3:0] REG_SCAN_DWELL      = 4'd7;
  localparam logic [3:0] REG_SCAN_RESULT     = 4'd8;
  localparam logic [3:0] REG_PRBS_ERRORS     = 4'd9;
  localparam logic [3:0] REG_TIMEOUT         = 4'd10;
  localparam logic [3:0] REG_COMPARATOR_TRIM = 4'd11;
  localparam logic [3:0] REG_SCAN_CENTRE     = 4'd12;
  localparam logic [3:0] REG_SCAN_SETTLE     = 4'd13;

  // CONTROL fields
  localparam int CONTROL_ENABLE     = 0;
  localparam int CONTROL_SOURCE     = 1;
  localparam int CONTROL_BACKGROUND = 3;
  localparam int CONTROL_SCAN       = 4;
  localparam int CONTROL_SCAN_PAD   = 5;

  // driver and ladder
  localparam int          LEGS          = 64;
  localparam logic [6:0]  CODE_START    = 7'd32;
  localparam int          TAP_MIN_MAIN  = 18;
  localparam int          TAP_MIN_SIDE  = 12;
  localparam logic [7:0]  LADDER_MIDDLE = 8'd78;
  localparam logic [7:0]  LADDER_TOP    = 8'd156;

  // sense mux
  localparam logic [1:0]  SENSE_PAD_P  = 2'd0;
  localparam logic [1:0]  SENSE_PAD_N  = 2'd1;
  localparam logic [1:0]  SENSE_MIDDLE = 2'd2;

endpackage
