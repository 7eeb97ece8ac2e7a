decimator: every eighth decision kept and restarted from the word clock
.param vdd=1.8
.include $ROOT/benches/common/edges.spice

* Each bench input drives one or two gates, so the two-inverter shaper is
* enough, and bypass and the lane's tolerances cut the time further.
.options klu bypass=1 vntol=1e-4 abstol=1e-9

vsupply vdd 0 {vdd}
vbenchsupply vbench 0 {vdd}

* The sampler clock rises at clock_delay in every nanosecond. It is held
* low for 13 ns from 91.7 ns + clock_delay, which drops 13 rising edges as
* a phase step would, so the count before the second restart is five
* cycles off.
.param clock_delay=0.9n
vclk_raw clk_raw 0 pulse(0 {vdd} {clock_delay} 30p 30p 470p 1n)
bclk clk_src 0 v = (time > 91.7n + clock_delay && time < 104.7n + clock_delay) ? 0 : v(clk_raw)
xclk clk_src clk_s vbench 0 bench_edge

* word clock rises at 4 ns in every word
vword word_src 0 pulse(0 {vdd} 4n 30p 30p 3.97n 8n)
xword word_src clk_word vbench 0 bench_edge

* Restart is high for one word as a word-clock flop would drive it: from
* the start to the edge at 12 ns, and again from 116 ns to 124 ns.
vrestart restart_src 0 pwl(0 {vdd} 12.3n {vdd} 12.33n 0 116.3n 0 116.33n {vdd} 124.3n {vdd} 124.33n 0)
xrestart restart_src restart vbench 0 bench_edge

* Decisions are a fixed pseudo-random sequence, one a cycle, changing
* 0.6 ns after each rising edge of the sampler clock, where a StrongARM
* latch output resolves at the slow corner. d goes through the same shaper
* as clk_s, so the 0.6 ns holds at the block at every corner.
.func fraction(x) {x - floor(x)}
.func decision(n) {floor(2*fraction(n*n*0.618034 + n*0.137))}
bd d_src 0 v = vdd*decision(floor((time - clock_delay - 0.6n)/1n))
xd d_src d vbench 0 bench_edge

xdut d clk_s clk_word restart q vdd 0 decimator

* scan controller flop on q
xcapture clk_word q 0 0 vdd vdd q_word sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save clk_s clk_word restart d q vdd

* The print step no longer caps the time step. At 20 ps the run took 60% more
* time points than the edges need, and at 2 ps more than ten times as many.
tran 50p 252n
let supply = v(vdd)[0]
let mid_level = 0.5*supply

* Edges are counted on whole waveforms and then timed with meas, one edge
* at a time. A control loop over every time point costs about a
* millisecond a point.
let samples = length(time)
let clock_high = v(clk_s) ge mid_level
let word_high = v(clk_word) ge mid_level
let restart_high = v(restart) ge mid_level
let clock_steps = clock_high[1,samples-1] - clock_high[0,samples-2]
let word_steps = word_high[1,samples-1] - word_high[0,samples-2]
let restart_steps = restart_high[1,samples-1] - restart_high[0,samples-2]
let nclock = floor(mean(clock_steps gt 0)*(samples-1) + 0.5)
let nword = floor(mean(word_steps gt 0)*(samples-1) + 0.5)
let nrelease = floor(mean(restart_steps lt 0)*(samples-1) + 0.5)
if nrelease < 2
  echo "restart was not seen twice"
  quit 1
end

* crossings of the bench clocks and restart at the block
let clock_rises = vector(nclock)*0
let word_rises = vector(nword)*0
let releases = vector(2)*0
let edge_number = 0
while edge_number < nclock
  let edge_number = edge_number + 1
  let edge_time = -1
  meas tran edge_time when v(clk_s)=$&mid_level rise=$&edge_number
  if edge_time < 0
    echo "rising edge of clk_s not timed"
    quit 1
  end
  let clock_rises[edge_number-1] = edge_time
end
let edge_number = 0
while edge_number < nword
  let edge_number = edge_number + 1
  let edge_time = -1
  meas tran edge_time when v(clk_word)=$&mid_level rise=$&edge_number
  if edge_time < 0
    echo "rising edge of clk_word not timed"
    quit 1
  end
  let word_rises[edge_number-1] = edge_time
end
let edge_number = 0
while edge_number < 2
  let edge_number = edge_number + 1
  let edge_time = -1
  meas tran edge_time when v(restart)=$&mid_level fall=$&edge_number
  if edge_time < 0
    echo "release of restart not timed"
    quit 1
  end
  let releases[edge_number-1] = edge_time
end

* Each word edge should hand over the decision taken at the fourth
* rising edge after the latest restart, or 8, 16 ... edges later. The
* decision is read from d at the next rising edge, where the hold register
* takes it.
let words = 0
let words_after_restart = 0
let errors_after_restart = 0
let kept_errors = 0
let nearest_edge = 8n
let shift = 1
let shift_errors = vector(9)*0
while shift < 9
  let m = 0
  while m < nword
    let edge = word_rises[m]
    let restart_index = -1
    if edge > releases[0] + 16n
      let restart_index = 0
    end
    if edge > releases[1] + 16n
      let restart_index = 1
    end
    if edge > releases[1] - 8n
      if edge < releases[1] + 16n
        let restart_index = -1
      end
    end
    if restart_index >= 0
      let first = 0
      while clock_rises[first] < releases[restart_index]
        let first = first + 1
      end
      let kept = first + shift - 1
      let latest = -1
      while kept < nclock - 1
        if clock_rises[kept + 1] < edge
          let latest = kept
        end
        let kept = kept + 8
      end
      let expected = -1
      if latest >= 0
        let take_time = clock_rises[latest + 1]
        let level = -10
        meas tran level find v(d) at=$&take_time
        if level < -5
          echo "d not read at the hold edge"
          quit 1
        end
        let expected = level gt mid_level
      end
      let look_time = edge + 4n
      let level = -10
      meas tran level find v(q) at=$&look_time
      if level < -5
        echo "q not read after the word edge"
        quit 1
      end
      let seen = level gt mid_level
      if expected ne seen
        let shift_errors[shift] = shift_errors[shift] + 1
      end
      if shift = 4
        let words = words + 1
        if restart_index = 1
          let words_after_restart = words_after_restart + 1
          if expected ne seen
            let errors_after_restart = errors_after_restart + 1
          end
          let distance = edge - clock_rises[latest + 1]
          if distance < nearest_edge
            let nearest_edge = distance
          end
          if 8n - distance < nearest_edge
            let nearest_edge = 8n - distance
          end
        end
      end
    end
    let m = m + 1
  end
  let shift = shift + 1
end
let kept_errors = shift_errors[4]
let other_errors = shift_errors[1] + shift_errors[2] + shift_errors[3] + shift_errors[5] + shift_errors[6] + shift_errors[7] + shift_errors[8]
echo "words = $&words"
echo "kept_errors = $&kept_errors"
echo "words_after_restart = $&words_after_restart"
echo "errors_after_restart = $&errors_after_restart"
echo "errors_at_other_shifts = $&other_errors"
let nearest_edge_ns = nearest_edge/1n
echo "kept_to_word_edge_ns = $&nearest_edge_ns"
print shift_errors
rusage all
.endc
.end
