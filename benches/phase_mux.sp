phase_mux: all sixteen codes stepped with the gate protocol, every edge checked after each restart
.param vdd=1.8
.include $ROOT/benches/common/edges.spice

vsupply vdd 0 {vdd}
vbenchsupply vbench 0 1.8

* bench timing
* Each code gets a 7 ns window: gate low from its start, select stepped at
* 3 ns, gate high from 4 ns. The synchronizer closes the output two falling
* edges of the running phase after the gate falls, about 2.3 ns at worst, so
* the select must not move sooner. The lane steps at 3 ns and 1 ns as here,
* and the scan controller gives each step a word clock (8 ns).
.param window=7n
.param select_at=3n
.param open_at=4n
.param stop_time={17*window+3.5n}
.param phase_step=62.5p
.param ramp=30p

* Sixteen bench phases of 1 GHz, 62.5 ps apart, ph[0] rising at 1 ns. Each
* phase runs only in the windows of its own code and of its two neighbours,
* because the edges of sixteen free-running phases would set the time step of
* the whole run. The neighbours are the phases nearest in time, so they are
* the ones a leak or a runt would come from. ph[0], ph[1] and ph[15] run
* twice, around code 0 at both ends.
* The sources are squared sines, vdd/2 (1 + tanh(k sin(wt))), with the slope
* of a 30 ps ramp at the crossing, as in the lane. Every corner of a PULSE
* source is a breakpoint, and three running phases put twelve of them in
* each nanosecond. A phase is switched on or off in the middle of its low
* half, where the squared sine is flat at zero.
.func low_middle(code, t) {floor((t - 0.75n - code*phase_step - ramp/2)/1n)*1n + 0.75n + code*phase_step + ramp/2}
.func switch_on(code, w) {low_middle(code, w*window)}
bph0s src0 0 v={vdd/2}*v(on0)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+0*phase_step+ramp/2})))))
bph1s src1 0 v={vdd/2}*v(on1)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+1*phase_step+ramp/2})))))
bph2s src2 0 v={vdd/2}*v(on2)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+2*phase_step+ramp/2})))))
bph3s src3 0 v={vdd/2}*v(on3)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+3*phase_step+ramp/2})))))
bph4s src4 0 v={vdd/2}*v(on4)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+4*phase_step+ramp/2})))))
bph5s src5 0 v={vdd/2}*v(on5)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+5*phase_step+ramp/2})))))
bph6s src6 0 v={vdd/2}*v(on6)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+6*phase_step+ramp/2})))))
bph7s src7 0 v={vdd/2}*v(on7)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+7*phase_step+ramp/2})))))
bph8s src8 0 v={vdd/2}*v(on8)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+8*phase_step+ramp/2})))))
bph9s src9 0 v={vdd/2}*v(on9)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+9*phase_step+ramp/2})))))
bph10s src10 0 v={vdd/2}*v(on10)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+10*phase_step+ramp/2})))))
bph11s src11 0 v={vdd/2}*v(on11)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+11*phase_step+ramp/2})))))
bph12s src12 0 v={vdd/2}*v(on12)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+12*phase_step+ramp/2})))))
bph13s src13 0 v={vdd/2}*v(on13)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+13*phase_step+ramp/2})))))
bph14s src14 0 v={vdd/2}*v(on14)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+14*phase_step+ramp/2})))))
bph15s src15 0 v={vdd/2}*v(on15)*(1+tanh({1/(3.14159265*1e9*ramp)}*sin(2*pi*1e9*(time-({1n+15*phase_step+ramp/2})))))

* running windows of each phase
von0 on0 0 pwl(0 0 {low_middle(0,1n)} 0 {low_middle(0,1n)+50p} 1 {switch_on(0,2)} 1 {switch_on(0,2)+50p} 0 {switch_on(0,15)} 0 {switch_on(0,15)+50p} 1)
von1 on1 0 pwl(0 0 {low_middle(1,1n)} 0 {low_middle(1,1n)+50p} 1 {switch_on(1,3)} 1 {switch_on(1,3)+50p} 0 {switch_on(1,16)} 0 {switch_on(1,16)+50p} 1)
von2 on2 0 pwl(0 0 {switch_on(2,1)} 0 {switch_on(2,1)+50p} 1 {switch_on(2,4)} 1 {switch_on(2,4)+50p} 0)
von3 on3 0 pwl(0 0 {switch_on(3,2)} 0 {switch_on(3,2)+50p} 1 {switch_on(3,5)} 1 {switch_on(3,5)+50p} 0)
von4 on4 0 pwl(0 0 {switch_on(4,3)} 0 {switch_on(4,3)+50p} 1 {switch_on(4,6)} 1 {switch_on(4,6)+50p} 0)
von5 on5 0 pwl(0 0 {switch_on(5,4)} 0 {switch_on(5,4)+50p} 1 {switch_on(5,7)} 1 {switch_on(5,7)+50p} 0)
von6 on6 0 pwl(0 0 {switch_on(6,5)} 0 {switch_on(6,5)+50p} 1 {switch_on(6,8)} 1 {switch_on(6,8)+50p} 0)
von7 on7 0 pwl(0 0 {switch_on(7,6)} 0 {switch_on(7,6)+50p} 1 {switch_on(7,9)} 1 {switch_on(7,9)+50p} 0)
von8 on8 0 pwl(0 0 {switch_on(8,7)} 0 {switch_on(8,7)+50p} 1 {switch_on(8,10)} 1 {switch_on(8,10)+50p} 0)
von9 on9 0 pwl(0 0 {switch_on(9,8)} 0 {switch_on(9,8)+50p} 1 {switch_on(9,11)} 1 {switch_on(9,11)+50p} 0)
von10 on10 0 pwl(0 0 {switch_on(10,9)} 0 {switch_on(10,9)+50p} 1 {switch_on(10,12)} 1 {switch_on(10,12)+50p} 0)
von11 on11 0 pwl(0 0 {switch_on(11,10)} 0 {switch_on(11,10)+50p} 1 {switch_on(11,13)} 1 {switch_on(11,13)+50p} 0)
von12 on12 0 pwl(0 0 {switch_on(12,11)} 0 {switch_on(12,11)+50p} 1 {switch_on(12,14)} 1 {switch_on(12,14)+50p} 0)
von13 on13 0 pwl(0 0 {switch_on(13,12)} 0 {switch_on(13,12)+50p} 1 {switch_on(13,15)} 1 {switch_on(13,15)+50p} 0)
von14 on14 0 pwl(0 0 {switch_on(14,13)} 0 {switch_on(14,13)+50p} 1 {switch_on(14,16)} 1 {switch_on(14,16)+50p} 0)
von15 on15 0 pwl(0 0 {low_middle(15,1n)} 0 {low_middle(15,1n)+50p} 1 {switch_on(15,1)} 1 {switch_on(15,1)+50p} 0 {switch_on(15,14)} 0 {switch_on(15,14)+50p} 1)

xph0 src0 ph0 vbench 0 bench_edge
xph1 src1 ph1 vbench 0 bench_edge
xph2 src2 ph2 vbench 0 bench_edge
xph3 src3 ph3 vbench 0 bench_edge
xph4 src4 ph4 vbench 0 bench_edge
xph5 src5 ph5 vbench 0 bench_edge
xph6 src6 ph6 vbench 0 bench_edge
xph7 src7 ph7 vbench 0 bench_edge
xph8 src8 ph8 vbench 0 bench_edge
xph9 src9 ph9 vbench 0 bench_edge
xph10 src10 ph10 vbench 0 bench_edge
xph11 src11 ph11 vbench 0 bench_edge
xph12 src12 ph12 vbench 0 bench_edge
xph13 src13 ph13 vbench 0 bench_edge
xph14 src14 ph14 vbench 0 bench_edge
xph15 src15 ph15 vbench 0 bench_edge

* gate and select
* The select bits are a binary count, so the steps 7 to 8 and 15 to 0
* change every bit at once.
vgate gate_src 0 pulse(0 {vdd} {open_at} 100p 100p {window-open_at-100p} {window})
vsel0 sel_src0 0 pulse(0 {vdd} {window+select_at} 100p 100p {window-100p} {2*window})
vsel1 sel_src1 0 pulse(0 {vdd} {2*window+select_at} 100p 100p {2*window-100p} {4*window})
vsel2 sel_src2 0 pulse(0 {vdd} {4*window+select_at} 100p 100p {4*window-100p} {8*window})
vsel3 sel_src3 0 pulse(0 {vdd} {8*window+select_at} 100p 100p {8*window-100p} {16*window})
xgate gate_src gate vbench 0 bench_edge
xsel0 sel_src0 sel0 vbench 0 bench_edge
xsel1 sel_src1 sel1 vbench 0 bench_edge
xsel2 sel_src2 sel2 vbench 0 bench_edge
xsel3 sel_src3 sel3 vbench 0 bench_edge

xdut ph15 ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ sel3 sel2 sel1 sel0 gate clk_s vdd 0 phase_mux

* next stages: scan sampler and decimator
vpad pad 0 0.92
vmid mid 0 0.9
xsampler pad mid mid mid clk_s decision decision_b vdd 0 strongarm
* word clock through the same shaper as in the lane
vword_src word_src 0 pulse(0 {vdd} 4.3n 30p 30p 3.97n 8n)
xword word_src clk_word vbench 0 bench_edge
vrestart restart_src 0 0
xrestart restart_src restart vbench 0 bench_edge
xdecimator decision clk_s clk_word restart kept vdd 0 decimator

* Bypass skips devices whose terminals have not moved, as most of the idle
* phase shapers are, and Newton stops at 100 uV and 1 nA as in the lane. On
* the first three windows at tt this took 6% of the iterations away and
* moved no edge of clk_s by more than 0.2 ps.
.option bypass=1 vntol=1e-4 abstol=1e-9

.csparam window={window}
.csparam open_at={open_at}
.csparam stop_time={stop_time}
.csparam phase_step={phase_step}

.control
set num_threads=1
save clk_s vdd ph0

* The step is capped at 25 ps, since the squared sines give the run no
* breakpoints at the edges. On the first three windows at tt the edges of
* clk_s then fall within 7 ps of a run at 5 ps, and the phase of each code
* within 1 ps. With no cap they were up to 22 ps off.
tran 25p $&stop_time 0 25p
meas tran bench_high trig v(ph0) val=0.9 rise=5 targ v(ph0) val=0.9 fall=5
let bench_phase_duty = bench_high/1n
echo "bench_phase_duty = $&bench_phase_duty"
let supply = v(vdd)[0]
let low_level = 0.1*supply
let mid_level = 0.5*supply
let high_level = 0.9*supply

* Crossings of clk_s at 10%, 50% and 90% of the supply are counted on the
* whole waveform, and the 50% ones timed with meas one at a time. A control
* loop over every time point costs about a millisecond a point.
let samples = length(time)
let above_low = v(clk_s) ge low_level
let above_mid = v(clk_s) ge mid_level
let above_high = v(clk_s) ge high_level
let low_steps = above_low[1,samples-1] - above_low[0,samples-2]
let mid_steps = above_mid[1,samples-1] - above_mid[0,samples-2]
let high_steps = above_high[1,samples-1] - above_high[0,samples-2]
let nlow = floor(mean(low_steps gt 0)*(samples-1) + 0.5)
let nrise = floor(mean(mid_steps gt 0)*(samples-1) + 0.5)
let nfall = floor(mean(mid_steps lt 0)*(samples-1) + 0.5)
let nhigh = floor(mean(high_steps gt 0)*(samples-1) + 0.5)
if nrise < 34
  echo "clk_s rose only $&nrise times"
  quit 1
end
let rises = vector(nrise)*0
let falls = vector(nrise)*0
let edge_number = 0
while edge_number < nrise
  let edge_number = edge_number + 1
  let edge_time = -1
  meas tran edge_time when v(clk_s)=$&mid_level rise=$&edge_number
  if edge_time < 0
    echo "rising edge of clk_s not timed"
    quit 1
  end
  let rises[edge_number-1] = edge_time
end
let edge_number = 0
while edge_number < nfall
  let edge_number = edge_number + 1
  if edge_number <= nrise
    let edge_time = -1
    meas tran edge_time when v(clk_s)=$&mid_level fall=$&edge_number
    if edge_time < 0
      echo "falling edge of clk_s not timed"
      quit 1
    end
    let falls[edge_number-1] = edge_time
  end
end

* runts: short high or low times, and pulses that miss a threshold
let runts = abs(nlow - nrise) + abs(nhigh - nrise)
if falls[0] < rises[0]
  echo "clk_s was high at the start"
  let runts = runts + 1
end
let duty_min = 1
let duty_max = 0
let duty_sum = 0
let duty_count = 0
let k = 0
while k < nrise
  if k < nfall
    let high_time = falls[k] - rises[k]
    if high_time < 400p
      let runts = runts + 1
    end
    if k + 1 < nrise
      let low_time = rises[k+1] - falls[k]
      if low_time < 400p
        let runts = runts + 1
      end
      if low_time < 1n
        let duty = high_time/(rises[k+1] - rises[k])
        let duty_sum = duty_sum + duty
        let duty_count = duty_count + 1
        if duty < duty_min
          let duty_min = duty
        end
        if duty > duty_max
          let duty_max = duty
        end
      end
    end
  end
  let k = k + 1
end

* trains of edges, one for each opening of the gate
* Within a train the rises are 1 ns apart. Between trains the gate has been
* low for 4 ns, so any other spacing is a missed or extra edge. A train
* belongs to the window in which the gate last rose before its first edge.
* Edges before the gate first rises come from the synchronizer's state at the
* operating point, which a chip clears with the gate held low from reset.
let trains = vector(17)*0
let pulses = vector(17)*0
let first_rise = vector(17)*0
let second_rise = vector(17)*0
let spacing_faults = 0
let stray_trains = 0
let startup_pulses = 0
let current = -1
let k = 0
while rises[k] < open_at
  let startup_pulses = startup_pulses + 1
  let k = k + 1
end
let first_edge = k
while k < nrise
  let joined = 0
  if k > first_edge
    let spacing = rises[k] - rises[k-1]
    if spacing > 0.9n & spacing < 1.1n
      let joined = 1
    else
      if spacing < 3n
        let spacing_faults = spacing_faults + 1
      end
    end
  end
  if joined = 1
    if current >= 0
      let pulses[current] = pulses[current] + 1
      if pulses[current] = 2
        let second_rise[current] = rises[k]
      end
    end
  else
    let current = floor((rises[k] - open_at)/window)
    if current < 0 | current > 16
      let stray_trains = stray_trains + 1
      let current = -1
    else
      let trains[current] = trains[current] + 1
      if trains[current] = 1
        let first_rise[current] = rises[k]
        let pulses[current] = 1
      else
        let current = -1
      end
    end
  end
  let k = k + 1
end

* restarts
* The first edge comes 1.7 to 2.8 ns after the gate rises at tt, ss and ff,
* once the second falling edge of the new phase has passed the gate through.
* A first edge sooner than 1 ns is a stale pulse, and a window without
* exactly one train of at least two edges has lost its code.
let restart_faults = spacing_faults + stray_trains
let whole = vector(17)*0
let latency_min = 1
let latency_max = 0
let window_number = 0
while window_number < 17
  let latency = first_rise[window_number] - window_number*window - open_at
  if trains[window_number] > 1
    let restart_faults = restart_faults + trains[window_number] - 1
  end
  if trains[window_number] > 0
    if latency < 1n
      let restart_faults = restart_faults + 1
    end
    if latency < latency_min
      let latency_min = latency
    end
    if latency > latency_max
      let latency_max = latency
    end
  end
  if trains[window_number] = 1 & pulses[window_number] > 1 & latency > 1n & latency < 3.5n
    let whole[window_number] = 1
  end
  let window_number = window_number + 1
end
let runts = runts + restart_faults

* phase of each code, from the second edge of its train
let delays = vector(17)*0
let window_number = 0
while window_number < 17
  let code = window_number - 16*floor(window_number/16)
  let offset = second_rise[window_number] - 1n - code*phase_step
  let delays[window_number] = offset - floor(offset/1n)*1n
  let window_number = window_number + 1
end
let relative = delays - delays[0]
let relative = relative - floor(relative/1n + 0.5)*1n
let fixed_delay = mean(relative[0,15])
let phase_error = vecmax(abs(relative - fixed_delay))

* A code counts as stepped when its train is whole and lands within half a
* step of its phase. Code 0 needs its second window, after the step from 15,
* as well.
let stepped = vector(17)*0
let window_number = 0
while window_number < 17
  if whole[window_number] = 1 & abs(relative[window_number] - fixed_delay) < phase_step/2
    let stepped[window_number] = 1
  end
  let window_number = window_number + 1
end
let codes_stepped = floor(mean(stepped[1,15])*15 + 0.5) + stepped[0]*stepped[16]

* every step, including 15 to 0, against 62.5 ps
let step_error = 0
let window_number = 1
while window_number < 17
  let step_deviation = abs(relative[window_number] - relative[window_number-1])
  if step_deviation > step_error
    let step_error = step_deviation
  end
  let window_number = window_number + 1
end

echo "codes_stepped = $&codes_stepped"
echo "clk_s_pulses = $&nrise"
echo "startup_pulses = $&startup_pulses"
echo "runt_pulses = $&runts"
echo "restart_faults = $&restart_faults"
let latency_min_ns = latency_min/1n
let latency_max_ns = latency_max/1n
echo "restart_latency_min_ns = $&latency_min_ns"
echo "restart_latency_max_ns = $&latency_max_ns"
let phase_error_ps = phase_error/1p
let step_error_ps = step_error/1p
let mux_delay_ps = (delays[0] + fixed_delay)/1p
let duty_mean = duty_sum/duty_count
echo "phase_error_ps = $&phase_error_ps"
echo "phase_step_error_ps = $&step_error_ps"
echo "mux_delay_ps = $&mux_delay_ps"
echo "clk_s_duty = $&duty_mean"
echo "clk_s_duty_min = $&duty_min"
echo "clk_s_duty_max = $&duty_max"

* per window, printed as lists since print would list every time point
let delay_ps = floor(delays/100f + 0.5)/10
echo delay in ps $&delay_ps
echo clk_s pulses $&pulses
.endc
.end
