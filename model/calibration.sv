`timescale 1ns / 1ps

// Replica branches and the calibration comparator
package calibration;

  // Branch 0 holds pull-up replica A against the precision resistor, branch 1
  // the pull-down replica against pull-up replica B at the same up code. The
  // null puts both comparator inputs on the VDD/2 divider.
  function automatic real replica_node(bit branch, bit null_inputs, bit rzq_open,
                                       int code_up, int code_down,
                                       real g_replica_up, real g_replica_down,
                                       real pair_mismatch, real rzq_ohm, real half);
    real pull_up;
    real pull_down;
    if (null_inputs)
      return half;
    if (!branch) begin
      pull_up   = code_up * g_replica_up;
      pull_down = rzq_open ? 0.0 : 1.0 / rzq_ohm;
    end else begin
      pull_up   = code_up * g_replica_up * (1.0 + pair_mismatch);
      pull_down = code_down * g_replica_down;
    end
    if (pull_up + pull_down <= 0.0)
      return half;
    return 2.0 * half * pull_up / (pull_up + pull_down);
  endfunction

  // Trim code x step is added to the input, so a lower code lowers the node
  // as the comparator sees it.
  function automatic bit above(real node, real half, logic signed [5:0] trim,
                               real offset, real trim_step, real noise);
    return (node - half + offset + real'(trim) * trim_step + noise) > 0.0;
  endfunction

endpackage
