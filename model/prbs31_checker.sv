`timescale 1ns / 1ps

// Self-synchronising PRBS31 (x^31 + x^28 + 1) check of the far-end decisions
package prbs31_checker;

  localparam int LOCK_RUN = 64;

  class Checker;
    logic [30:0] history;  // bit 0 is the newest decision
    int          filled;
    int          run;
    bit          locked;

    function new();
      history = '0;
      filled = 0;
      run = 0;
      locked = 0;
    endfunction

    // Returns 1 for a bit that breaks the recurrence once the check has
    // locked. The sequence never holds 31 zeros, and a stuck-low line would
    // otherwise satisfy the recurrence.
    function bit take(bit received);
      bit expected = history[27] ^ history[30];
      bit wrong = (filled >= 31) && (expected != received || history == '0);
      history = {history[29:0], received};
      if (filled < 31)
        filled++;
      if (!locked) begin
        run = wrong || filled < 31 ? 0 : run + 1;
        locked = (run >= LOCK_RUN);
        return 0;
      end
      return wrong;
    endfunction
  endclass

endpackage
