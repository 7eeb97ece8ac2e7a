`timescale 1ns / 1ps

// Registers on the 16-bit bus; the map is in lane_pkg
module register_block
  import lane_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  input  logic        bus_write,
  output logic [15:0] bus_rdata,

  // held here
  output logic [15:0] control,
  output logic [5:0]  fraction,
  output logic [15:0] scan_window,
  output logic [15:0] scan_dwell,
  output logic [15:0] timeout,
  output logic [15:0] scan_settle,

  // write strobes of registers held elsewhere
  output logic        write_code_up,
  output logic        write_code_down,
  output logic        write_trim,
  output logic        write_comparator_trim,
  output logic        clear_errors,
  output logic        scan_request,

  // read only
  input  logic [15:0] status,
  input  logic [6:0]  code_up,
  input  logic [6:0]  code_down,
  input  logic [5:0]  trim_upper,
  input  logic [5:0]  trim_lower,
  input  logic [15:0] scan_result,
  input  logic [15:0] prbs_errors,
  input  logic [5:0]  comparator_trim,
  input  logic [15:0] scan_centre
);

  logic [15:0] read_value;

  assign write_code_up         = bus_write && bus_addr == REG_CODE_UP;
  assign write_code_down       = bus_write && bus_addr == REG_CODE_DOWN;
  assign write_trim            = bus_write && bus_addr == REG_TRIM;
  assign write_comparator_trim = bus_write && bus_addr == REG_COMPARATOR_TRIM;
  assign clear_errors          = bus_write && bus_addr == REG_PRBS_ERRORS;
  assign scan_request          = bus_write && bus_addr == REG_CONTROL && bus_wdata[CONTROL_SCAN];

  always_comb begin
    case (bus_addr)
      REG_CONTROL:         read_value = control;
      REG_STATUS:          read_value = status;
      REG_DEEMPHASIS:      read_value = {10'd0, fraction};
      REG_CODE_UP:         read_value = {9'd0, code_up};
      REG_CODE_DOWN:       read_value = {9'd0, code_down};
      REG_TRIM:            read_value = {2'd0, trim_lower, 2'd0, trim_upper};
      REG_SCAN_WINDOW:     read_value = scan_window;
      REG_SCAN_DWELL:      read_value = scan_dwell;
      REG_SCAN_RESULT:     read_value = scan_result;
      REG_PRBS_ERRORS:     read_value = prbs_errors;
      REG_TIMEOUT:         read_value = timeout;
      REG_COMPARATOR_TRIM: read_value = {10'd0, comparator_trim};
      REG_SCAN_CENTRE:     read_value = scan_centre;
      REG_SCAN_SETTLE:     read_value = scan_settle;
      default:             read_value = '0;
    endcase
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      control     <= 16'h0008;
      fraction    <= '0;
      scan_window <= 16'h40f0;
      scan_dwell  <= 16'h0040;
      timeout     <= 16'h4000;
      scan_settle <= 16'h5a28;
      bus_rdata   <= '0;
    end else begin
      bus_rdata <= read_value;
      if (bus_write)
        case (bus_addr)
          REG_CONTROL:     control     <= {10'd0, bus_wdata[5], 1'b0, bus_wdata[3:0]};
          REG_DEEMPHASIS:  fraction    <= bus_wdata[5:0];
          REG_SCAN_WINDOW: scan_window <= {1'b0, bus_wdata[14:0]};
          REG_SCAN_DWELL:  scan_dwell  <= bus_wdata;
          REG_TIMEOUT:     timeout     <= bus_wdata;
          REG_SCAN_SETTLE: scan_settle <= bus_wdata;
          default: ;
        endcase
    end
  end

endmodule
