`timescale 1ns / 1ps

// Ladder, sense mux and the two scan samplers
package eye_monitor;

  // Tap t sits (t - middle) units from the middle, one unit being VDD/units.
  function automatic real threshold(int tap_index, int middle, int units, real supply, real ladder_error);
    return (tap_index - middle) * supply / units * (1.0 + ladder_error);
  endfunction

  // input of the sampler as seen from the ladder middle
  function automatic real sensed(logic [1:0] select, real pad_p, real pad_n, real supply);
    case (select)
      2'd0:    return pad_p - supply / 2.0;
      2'd1:    return pad_n - supply / 2.0;
      default: return 0.0;
    endcase
  endfunction

  // The held tap follows the selected one with the ladder's time constant.
  function automatic real settle(real held, real target, real elapsed, real time_constant);
    return target + (held - target) * $exp(-elapsed / time_constant);
  endfunction

  function automatic bit decide(real input_level, real threshold_level, real offset, real noise);
    return (input_level + offset + noise) > threshold_level;
  endfunction

endpackage
