`timescale 1ns / 1ps

// SST driver side as a Thevenin source, and the line between the two sides
package driver_side;

  // enabled legs by what they drive: the main stream or the post tap
  typedef struct {
    int up_main;
    int up_post;
    int down_main;
    int down_post;
  } legs_t;

  typedef struct {
    real open_voltage;
    real conductance;
  } thevenin_t;

  typedef struct {
    real far;
    real pad_p;
    real pad_n;
  } line_t;

  function automatic legs_t count_legs(logic [63:0] up, logic [63:0] down, logic [63:0] tap);
    legs_t legs;
    legs.up_main   = $countones(up & ~tap);
    legs.up_post   = $countones(up & tap);
    legs.down_main = $countones(down & ~tap);
    legs.down_post = $countones(down & tap);
    return legs;
  endfunction

  // A main leg drives the bit, a post leg the inverted bit before it. Side N
  // carries the complement of side P on both taps.
  function automatic thevenin_t side(legs_t legs, bit main_bit, bit post_bit,
                                     real g_up, real g_down, real supply);
    thevenin_t source;
    int pulling_up   = legs.up_main * int'(main_bit) + legs.up_post * int'(!post_bit);
    int pulling_down = legs.down_main * int'(!main_bit) + legs.down_post * int'(post_bit);
    source.conductance = pulling_up * g_up + pulling_down * g_down;
    source.open_voltage = (source.conductance > 0.0) ?
                          supply * pulling_up * g_up / source.conductance : 0.0;
    return source;
  endfunction

  // The far end is 100 ohm differential with a capacitor on its centre tap,
  // so at DC no common-mode current flows and both sides carry one current.
  function automatic line_t line_levels(thevenin_t p, thevenin_t n, real load_ohm, real channel_ohm);
    line_t line;
    real current;
    if (p.conductance <= 0.0 || n.conductance <= 0.0) begin
      line.far   = 0.0;
      line.pad_p = p.open_voltage;
      line.pad_n = n.open_voltage;
      return line;
    end
    current    = (p.open_voltage - n.open_voltage) /
                 (1.0 / p.conductance + 1.0 / n.conductance + channel_ohm + load_ohm);
    line.far   = current * load_ohm;
    line.pad_p = p.open_voltage - current / p.conductance;
    line.pad_n = n.open_voltage + current / n.conductance;
    return line;
  endfunction

  function automatic real impedance(int legs, real g_unit);
    return (legs > 0) ? 1.0 / (legs * g_unit) : 1.0e9;
  endfunction

endpackage
