`timescale 1ns / 1ps

// Line response: far end and pads as the measured pulse responses convolved
// with the DC level of every bit
package channel_response;
  import slice_params::*;
  import driver_side::line_t;

  class Line;
    int     length_ui;
    longint slot;
    real    far_level [PULSE_UI_MAX];
    real    pad_p_level [PULSE_UI_MAX];
    real    pad_n_level [PULSE_UI_MAX];

    // the sixteen samples of the newest bit slot
    real    far [SAMPLES_PER_UI];
    real    pad_p [SAMPLES_PER_UI];
    real    pad_n [SAMPLES_PER_UI];

    function new();
      length_ui = pulse_samples / SAMPLES_PER_UI;
      slot = -1;
      for (int j = 0; j < PULSE_UI_MAX; j++) begin
        far_level[j] = 0.0;
        pad_p_level[j] = 0.0;
        pad_n_level[j] = 0.0;
      end
    endfunction

    // y[16n + s] = sum over j of h[16j + s] x[n - j]
    function void push(line_t level);
      int newest;
      int age;
      slot++;
      newest = int'(slot % PULSE_UI_MAX);
      far_level[newest] = level.far;
      pad_p_level[newest] = level.pad_p;
      pad_n_level[newest] = level.pad_n;
      for (int s = 0; s < SAMPLES_PER_UI; s++) begin
        far[s] = 0.0;
        pad_p[s] = 0.0;
        pad_n[s] = 0.0;
      end
      for (int j = 0; j < length_ui; j++) begin
        age = (newest - j + PULSE_UI_MAX) % PULSE_UI_MAX;
        for (int s = 0; s < SAMPLES_PER_UI; s++) begin
          far[s]   += pulse_far[j * SAMPLES_PER_UI + s] * far_level[age];
          pad_p[s] += pulse_pad[j * SAMPLES_PER_UI + s] * pad_p_level[age];
          pad_n[s] += pulse_pad[j * SAMPLES_PER_UI + s] * pad_n_level[age];
        end
      end
    endfunction
  endclass

  // sample index of the largest response
  function automatic int peak(bit far_end);
    int  best = 0;
    real value;
    real best_value = -1.0e9;
    for (int k = 0; k < pulse_samples; k++) begin
      value = far_end ? pulse_far[k] : pulse_pad[k];
      if (value > best_value) begin
        best_value = value;
        best = k;
      end
    end
    return best;
  endfunction

endpackage
